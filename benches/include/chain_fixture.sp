* ==============================================================================
* chain_fixture.sp   Bridge, clock, bias and loads around intac_top
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* rampfrom = 0 starts the analog supply and the bridge excitation from 0 V and
* ramps them over tramp; rampdfrom does the same for the digital supply
vvdda vdda 0 pwl(0 {vdd*rampfrom} {tramp} {vdd})
vvddd vddd 0 pwl(0 {vdd*rampdfrom} {tramp} {vdd})
vexc  exc  0 pwl(0 {vdd*rampfrom} {tramp} {vdd})

* ------------------------------------------------------------------------------
* Bridge, four 2 kohm arms
* ------------------------------------------------------------------------------

* the signal sources vsigp and vsign sit in series with the half-bridge
* midpoints and are defined by each deck
rarm1 exc bp 2k
rarm2 bp  0  2k
rarm3 exc bn 2k
rarm4 bn  0  2k

* bridge wiring and input pads with their protection, estimated
* Without capacitance on the bridge nodes the chopper drivers' bootstrap
* edges stopped every chain run with 'timestep too small' at bp. With 1 pF
* there the transistor-view chain stopped at bp in its first microsecond, so
* the fixture keeps 10 fF and a deck may set cbridge after its include.
.param cbridge=10f
cwirp bp  0 {cbridge}
cwirn bn  0 {cbridge}
cpadp inp 0 1p
cpadn inn 0 1p

* ------------------------------------------------------------------------------
* Clock, reset and bias current
* ------------------------------------------------------------------------------

* 100 ps edges: with slower ones the clock generator's transistor view stops
* with 'timestep too small' at slow.
vclk  clksrc 0 pulse(0 {vdd} 0 100p 100p 1.2499u 2.5u)
rclk  clksrc clk 50
vrst  rstsrc 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst  rstsrc rstn 50
ibias vdda ibias 5u

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------

* The device under test, xdut, is placed by include/dut_transistor.sp or
* include/dut_cosim.sp, one for each view of the clock generator.

* 1 pF of cap_cmim on each output
xlap outap 0 cap_cmim w=25.8e-6 l=25.8e-6
xlan outan 0 cap_cmim w=25.8e-6 l=25.8e-6
xlbp outbp 0 cap_cmim w=25.8e-6 l=25.8e-6
xlbn outbn 0 cap_cmim w=25.8e-6 l=25.8e-6
