INTAC demod, 4-path demodulator bandwidth from six chopped tones
* ==============================================================================
* demod.sp   Demodulator baseband bandwidth, first-order fit
* ==============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/intac_bootdrv.sp
.include ../spice/intac_demod.sp

.param vcm={vdd/2}
.param a=20m
.csparam amp={a}

* ------------------------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------------------------
vvddd vddd   0      {vdd}
vph1  ph1s   0      pulse(0 {vdd} 1.25u  1n 1n 3.749u 20u)
vph2  ph2s   0      pulse(0 {vdd} 6.25u  1n 1n 3.749u 20u)
vph3  ph3s   0      pulse(0 {vdd} 11.25u 1n 1n 3.749u 20u)
vph4  ph4s   0      pulse(0 {vdd} 16.25u 1n 1n 3.749u 20u)
rph1  ph1s   ph1    50
rph2  ph2s   ph2    50
rph3  ph3s   ph3    50
rph4  ph4s   ph4    50

* ngspice's pulse source can lose the breakpoint at the end of an edge, and
* the step across the edge then stops the drivers. This zero-volt source adds
* a breakpoint 0.5 ns into every phase edge.
vmark mark   0      pulse(0 0 0.5n 1n 1n 1.249u 1.25u)

* ------------------------------------------------------------------------------
* Chopped tones at the OTA outputs
* ------------------------------------------------------------------------------
* m is the chopper sign, +1 in quarters 1 and 2 and -1 in quarters 3 and 4. It
* changes at the start of h0, as the OTA output does.
vm    m      0      pulse(1 -1 10u 5n 5n 9.995u 20u)
btone tone   0      v = a*(sin(1.2566371e4*time) + sin(2.5132741e4*time+0.5235988)
+ + sin(3.7699112e4*time+2.0943951) + sin(5.0265482e4*time+4.712389)
+ + sin(6.2831853e4*time+8.3775804) + sin(7.5398224e4*time+13.089969))
bop   ops    0      v = vcm + v(m)*v(tone)
bon   ons    0      v = vcm - v(m)*v(tone)

* closed-loop output resistance of the gain stage
xzop  ops    op     0      rhigh w=0.5e-6 l=49.7e-6
xzon  ons    on     0      rhigh w=0.5e-6 l=49.7e-6

* ------------------------------------------------------------------------------
* Device under test and output loads
* ------------------------------------------------------------------------------
xdut  op on ph1 ph2 ph3 ph4 outap outan outbp outbn vddd 0 intac_demod
xlap  outap  0      cap_cmim w=25.8e-6 l=25.8e-6
xlan  outan  0      cap_cmim w=25.8e-6 l=25.8e-6
xlbp  outbp  0      cap_cmim w=25.8e-6 l=25.8e-6
xlbn  outbn  0      cap_cmim w=25.8e-6 l=25.8e-6

* every path capacitor starts at the line's DC level
.ic v(xdut.cp1)={vcm} v(outap)={vcm} v(xdut.cp3)={vcm} v(outan)={vcm}
.ic v(xdut.cn1)={vcm} v(outbn)={vcm} v(xdut.cn3)={vcm} v(outbp)={vcm}
.ic v(xdut.busp)={vcm} v(xdut.busn)={vcm}

* The drivers stop the run with 'timestep too small' at the start of a phase
* edge under the plain gear setting, at slow even with tighter abstol, vntol
* and chgtol. A 1 Tohm shunt on every node (1 pA/V, far below the path
* currents) and 1 ns phase edges let it through.
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e12

.control
set num_threads=1
save v(outap) v(outan) v(outbp) v(outbn) v(xdut.cp1) v(xdut.cp3)
rusage cputime
tran 100n 1.1m
rusage cputime

* ------------------------------------------------------------------------------
* DFT over the last 0.5 ms, six tones 2 kHz apart
* ------------------------------------------------------------------------------
* The window opens 0.6 ms after the start, over six slow time constants.
linearize v(outap) v(outan) v(outbp) v(outbn)
let outa = v(outap) - v(outan)
let outb = v(outbp) - v(outbn)
let n  = length(time)
let t  = time[n-5000, n-1]
let xa = outa[n-5000, n-1]
let xb = outb[n-5000, n-1]
let phase = vector(6)
let phase[0] = 0
let phase[1] = 0.5235988
let phase[2] = 2.0943951
let phase[3] = 4.712389
let phase[4] = 8.3775804
let phase[5] = 13.089969
let ha = vector(6)
let hb = vector(6)
let k = 0
while k < 6
  let w = 1.2566371e4 * (k + 1)
  let ref_s = sin(w*t + phase[k])
  let ref_c = cos(w*t + phase[k])
  let ga = 2 * sqrt(mean(xa*ref_s)^2 + mean(xa*ref_c)^2) / (2*amp)
  let gb = 2 * sqrt(mean(xb*ref_s)^2 + mean(xb*ref_c)^2) / (2*amp)
  let ha[$&k] = ga
  let hb[$&k] = gb
  let sa = mean(xa*ref_s)
  let sb = mean(xb*ref_s)
  echo "tone $&k gain_a $&ga gain_b $&gb in-phase_a $&sa in-phase_b $&sb"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* First-order fit, 1/|H|^2 against f^2
* ------------------------------------------------------------------------------
let freq = 2e3 * (vector(6) + 1)
let x  = freq^2
let mx = mean(x)
let ya = 1 / ha^2
let yb = 1 / hb^2
let slope_a = mean((x - mx)*(ya - mean(ya))) / mean((x - mx)^2)
let slope_b = mean((x - mx)*(yb - mean(yb))) / mean((x - mx)^2)
let icpt_a  = mean(ya) - slope_a*mx
let icpt_b  = mean(yb) - slope_b*mx
let bw_a_khz = sqrt(icpt_a / slope_a) / 1e3
let bw_b_khz = sqrt(icpt_b / slope_b) / 1e3
let dc_a = 1 / sqrt(icpt_a)
let dc_b = 1 / sqrt(icpt_b)
let bw_khz = min(bw_a_khz, bw_b_khz)
* polarity from the in-phase part of the 2 kHz tone, +1 when right
let ref_s = sin(1.2566371e4*t)
let pol_a = mean(xa*ref_s) / abs(mean(xa*ref_s))
let pol_b = mean(xb*ref_s) / abs(mean(xb*ref_s))
echo "polarity_a = $&pol_a"
echo "polarity_b = $&pol_b"
echo "dc_gain_a = $&dc_a"
echo "dc_gain_b = $&dc_b"
echo "bw_a_khz = $&bw_a_khz"
echo "bw_b_khz = $&bw_b_khz"
echo "bw_khz = $&bw_khz"
.endc

.end
