INTAC drive, bootstrapped driver and its switch
* ==============================================================================
* drive.sp   Driver oxide, switch Ron and boost charge
* ==============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/intac_bootdrv.sp
.include ../spice/intac_chopdrv.sp
.include ../spice/intac_chopper.sp
.include ../build/cells/drive_clock.sp

.param vcm={vdd/2}
.param swing=0.2
.csparam supply={vdd}
.csparam s_high={vcm+swing}
.csparam s_low={vcm-swing}

* ------------------------------------------------------------------------------
* One demodulator path
* ------------------------------------------------------------------------------
* The source stands for the OTA output. vsd senses the driver's own S current
* and vcs the path capacitor current.
.subckt drivecase CK VDD VSS vs=0.6
vsrc  src    VSS    {vs}
xr1   src    r1     VSS    rhigh w=0.5e-6 l=78e-6
xr2   r1     r2     VSS    rhigh w=0.5e-6 l=78e-6
xr3   r2     r3     VSS    rhigh w=0.5e-6 l=78e-6
xr4   r3     bus    VSS    rhigh w=0.5e-6 l=78e-6
xcw   bus    VSS    cparasitic c=20f
vsd   bus    sd     0
xd    CK     sd     g      VDD    VSS    intac_bootdrv
xsw   bus    g      cs     VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vcs   cs     cap    0
xc    cap    VSS    cap_cmim w=81.6e-6 l=81.6e-6
.ends drivecase

* ------------------------------------------------------------------------------
* Switch held by a stiff S, for Ron
* ------------------------------------------------------------------------------
.subckt ronsense CK VDD VSS vs=0.6
vsrc  sd     VSS    {vs}
xd    CK     sd     g      VDD    VSS    intac_bootdrv
xsw   sd     g      d      VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vref  ref    VSS    {vs-0.1}
rload d      ref    100k
.ends ronsense

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* CK comes from a kit buffer on VDDD, as the phases do from the clock
* generator. A 50 ohm source on CK itself overshot vdd at its edges.
vvdd  vdd    0      {vdd}
vck   cksrc  0      pulse(0 {vdd} 200n 1n 1n 3.75u 20u)
rck   cksrc  ckin   50
xbuf  ck     ckin   vdd    0      sg13g2_buf_4

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* capacitor at 0 V (power-up), at the opposite end of the swing, and settled
xa    ck vdd 0 drivecase vs={vcm+swing}
xb    ck vdd 0 drivecase vs={vcm-swing}
xc    ck vdd 0 drivecase vs={vcm+swing}
xd    ck vdd 0 drivecase vs={vcm-swing}
xe    ck vdd 0 drivecase vs={vcm+swing}
xf    ck vdd 0 drivecase vs={vcm-swing}
.ic v(xa.cap)=0 v(xb.cap)=0
.ic v(xc.cap)={vcm-swing} v(xd.cap)={vcm+swing}
.ic v(xe.cap)={vcm+swing} v(xf.cap)={vcm-swing}

xrh   ck vdd 0 ronsense vs={vcm+swing}
xrl   ck vdd 0 ronsense vs={vcm-swing}

* ------------------------------------------------------------------------------
* Chopper, one copy per state
* ------------------------------------------------------------------------------
* The bridge side is stiff at its common mode, and each output is loaded by
* 1 kohm to 0.1 V below it for Ron.
vinp  inp    0      {vdd/2+2.5m}
vinn  inn    0      {vdd/2-2.5m}
xcha  inp inn oap oan ck 0 vdd 0 intac_chopper
xchb  inp inn obp obn 0 ck vdd 0 intac_chopper
vlow  low    0      {vdd/2-0.1}
rlap  oap    low    1k
rlan  oan    low    1k
rlbp  obp    low    1k
rlbn  obn    low    1k

* The drivers stop the run with 'timestep too small' at a phase edge under the
* plain gear setting, at slow even with tighter abstol, vntol and chgtol. A
* 1 Tohm shunt on every node (1 pA/V, far below the path currents) lets it
* through.
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Saved nodes
* ------------------------------------------------------------------------------
* Every terminal node of every driver and switch MOS, for the oxide figure of
* meas/oxide.py, which fails on any node missing here.
set kept = ( ck vdd inp inn oap oan obp obn )
foreach case xa xb xc xd xe xf
  set kept = ( $kept {$case}.bus {$case}.sd {$case}.g {$case}.cs )
  set kept = ( $kept v.{$case}.vsd#branch v.{$case}.vcs#branch )
end
foreach case xrh xrl
  set kept = ( $kept {$case}.sd {$case}.g {$case}.d )
end
foreach case xa xb xc xd xe xf xrh xrl
  foreach node ckb cks ckd nq lateb late hold nr top bot ns pg gc gd
    set kept = ( $kept {$case}.xd.{$node} )
  end
end
foreach copy xcha xchb
  set kept = ( $kept {$copy}.ga1 {$copy}.ga2 {$copy}.gb1 {$copy}.gb2 )
  foreach driver xd1 xd2 xd3 xd4
    foreach node ckb slow late reqb nq1 req en nq2 hold nq3 enb holdb off nq4 offb top bot pg pu nr gc
      set kept = ( $kept {$copy}.{$driver}.{$node} )
    end
  end
end
save $kept

tran 5n 4.6u
rusage time

* ------------------------------------------------------------------------------
* Oxide record
* ------------------------------------------------------------------------------
* On the simulator's own time points, so no peak falls between samples. An
* aborted run would leave a short record, so it is written only at the end.
let reached = time[length(time) - 1]
if reached < 4.59u
  echo "drive: run stopped at $&reached s"
else
  set wr_singlescale
  set wr_vecnames
  wrdata oxide.dat $kept
end

* ------------------------------------------------------------------------------
* Switch Ron at the end of the phase
* ------------------------------------------------------------------------------
let dsh = v(xrh.sd) - v(xrh.d)
let dsl = v(xrl.sd) - v(xrl.d)
meas tran vdsh find dsh at=3.9u
meas tran vdsl find dsl at=3.9u
meas tran ih find v(xrh.d) at=3.9u
meas tran il find v(xrl.d) at=3.9u
let ron_high = vdsh / ((ih - s_high + 0.1) / 100k)
let ron_low  = vdsl / ((il - s_low + 0.1) / 100k)
let ron_ohm  = max(ron_high, ron_low)
echo "ron_high_ohm = $&ron_high"
echo "ron_low_ohm = $&ron_low"
echo "ron_ohm = $&ron_ohm"

let dap = v(inp) - v(oap)
let dan = v(inn) - v(oan)
let dbp = v(inp) - v(obn)
let dbn = v(inn) - v(obp)
meas tran vchap find dap at=3.9u
meas tran vchan find dan at=3.9u
meas tran vchbp find dbp at=3.9u
meas tran vchbn find dbn at=3.9u
meas tran iap find v(oap) at=3.9u
meas tran ian find v(oan) at=3.9u
meas tran ibp find v(obn) at=3.9u
meas tran ibn find v(obp) at=3.9u
let rap = vchap / ((iap - supply/2 + 0.1) / 1k)
let ran = vchan / ((ian - supply/2 + 0.1) / 1k)
let rbp = vchbp / ((ibp - supply/2 + 0.1) / 1k)
let rbn = vchbn / ((ibn - supply/2 + 0.1) / 1k)
let ron_chop = max(max(rap, ran), max(rbp, rbn))
echo "ron_chop_ohm = $&ron_chop"

* ------------------------------------------------------------------------------
* Boost charge from S per firing
* ------------------------------------------------------------------------------
* Taken over the whole firing, because the gate charge of the switch returns
* to the bus and capacitor when it opens. Only the settled cases count, since
* in the others S itself moves by up to the whole swing during the phase.
foreach case xa xb xc xd xe xf
  meas tran q integ v.{$case}.vsd#branch from=190n to=4.05u
  let qfc = q * 1e15
  echo "charge_{$case}_fc = $&qfc"
end
meas tran qe integ v.xe.vsd#branch from=190n to=4.05u
meas tran qf integ v.xf.vsd#branch from=190n to=4.05u
let qmax = max(abs(qe), abs(qf)) * 1e15
let qmatch = abs(qe - qf) * 1e15
echo "charge_fc = $&qmax"
echo "charge_match_fc = $&qmatch"

* turn-off injection into the settled capacitors
meas tran je integ v.xe.vcs#branch from=3.945u to=4.5u
meas tran jf integ v.xf.vcs#branch from=3.945u to=4.5u
let inj = max(abs(je), abs(jf)) * 1e15
echo "inject_fc = $&inj"
.endc

.end
