# ==============================================================================
# decks.py   ngspice decks of the model bench
# ==============================================================================

import re

from .params import CHOP_PERIOD, PASSBAND_FREQUENCY, PASSBAND_STOP, RESET_RELEASE

PREAMBLE = """\
{title}
.include {header}
.include {netlist}
"""

# ------------------------------------------------------------------------------
# Gain stage, chopped square wave
# ------------------------------------------------------------------------------

# Bridge and held chopper as in benches/gainstage_tran.sp: two series sources
# swap sign every half period, so the gain stage sees a +/-5 mV square wave
# with 5 ns edges through 200 ohm switches. The outputs carry only their wire
# loads, because the line resistance enters the model through R_line. After
# the square wave, a +/-100 nA square-wave current into the outputs reads Zo
# over the part of each quarter that a path sees.
GAINSTAGE = PREAMBLE + """\
.include {root}/spice/intac_ota.sp
.include {root}/spice/intac_gainstage.sp

vdda  vdda  0 {{vdd}}
vrstn rstn  0 {{vdd}}
ibias vdda ibias 5u
xbias ibias vbn vbp vcn vcp vcm vdda 0 intac_bias

vexc exc 0 {{vdd}}
rb1  exc bp  2k
rb2  bp  0   2k
rb3  exc bn  2k
rb4  bn  0   2k
vchp sp  bp  pwl({chop_pwl})
echn sn  bn  sp bp -1
rswp sp  inp 200
rswn sn  inn 200

xgs   inp inn outp outn vcm vbn vbp vcn vcp rstn vdda 0 intac_gainstage
xcwp  outp 0 cparasitic c=30f
xcwn  outn 0 cparasitic c=30f
iop   0 outp pwl({drive_pwl})
ion   outn 0 pwl({drive_pwl})

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn)
tran 5n {stop}
rusage time
let reached = time[length(time) - 1]
if reached < {stop_check}
  echo "gainstage: run stopped at $&reached s"
else
  linearize v(outp) v(outn)
  let vod = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  wrdata gainstage.dat vod
end
.endc
.end
"""


def square_pwl(amplitude, periods, edge=5e-9):
    """Half-period sign changes of +/-amplitude from t = 0, then zero."""
    half = CHOP_PERIOD / 2
    points = [(0.0, 0.0), (edge, amplitude)]
    sign = 1
    for count in range(1, 2 * periods + 1):
        moment = count * half
        points.append((moment, sign * amplitude))
        sign = -sign
        points.append((moment + edge, sign * amplitude if count < 2 * periods else 0.0))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def step_pwl(current, start, stop, edge=5e-9):
    """A current square wave of +/-current per half period, from start to stop."""
    half = CHOP_PERIOD / 2
    points = [(0.0, 0.0), (start, 0.0)]
    sign = 1
    moment = start
    while moment < stop - 1e-12:
        points.append((moment + edge, sign * current))
        moment += half
        points.append((moment, sign * current))
        sign = -sign
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


# ------------------------------------------------------------------------------
# Driver and switch
# ------------------------------------------------------------------------------

# One demodulator path as in benches/drive.sp: the source stands for the OTA
# output, the extracted driver fires its switch into 10 pF through the line
# resistor. Case e is settled high, case f settled low. vsd senses the
# charge drawn from S and vcs the capacitor current. The ronsense copies hold
# S stiff and load the switch by 100 kohm for Ron.
DRIVE = PREAMBLE + """\
.include {root}/build/cells/drive_clock.sp

.param vcm={{vdd/2}}
.param swing=0.2
.csparam s_high={{vcm+swing}}
.csparam s_low={{vcm-swing}}

.subckt drivecase CK VDD VSS vs=0.6
vsrc  src    VSS    {{vs}}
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

.subckt ronsense CK VDD VSS vs=0.6
vsrc  sd     VSS    {{vs}}
xd    CK     sd     g      VDD    VSS    intac_bootdrv
xsw   sd     g      d      VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vref  ref    VSS    {{vs-0.1}}
rload d      ref    100k
.ends ronsense

vvdd  vdd    0      {{vdd}}
vck   cksrc  0      pulse(0 {{vdd}} 200n 1n 1n 3.75u 20u)
rck   cksrc  ckin   50
xbuf  ck     ckin   vdd    0      sg13g2_buf_4

xe    ck vdd 0 drivecase vs={{vcm+swing}}
xf    ck vdd 0 drivecase vs={{vcm-swing}}
.ic v(xe.cap)={{vcm+swing}} v(xf.cap)={{vcm-swing}}
xrh   ck vdd 0 ronsense vs={{vcm+swing}}
xrl   ck vdd 0 ronsense vs={{vcm-swing}}

* unit capacitor of the path array, charged by a known current, and one
* line resistor segment fed 100 nA
xunit unit   0      cap_cmim w=25.8e-6 l=25.8e-6
iunit 0      unit   pwl(0 0 10n 1u 1.0u 1u 1.01u 0)
xseg  seg    0      0      rhigh w=0.5e-6 l=78e-6
iseg  0      seg    100n

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-15 rshunt=1e12

.control
set num_threads=1
save v(xrh.sd) v(xrh.d) v(xrl.sd) v(xrl.d) v(unit) v(seg) v(xe.cap) v(xf.cap)
save v.xe.vsd#branch v.xf.vsd#branch v.xe.vcs#branch v.xf.vcs#branch
tran 5n 4.6u
rusage time
let reached = time[length(time) - 1]
if reached < 4.59u
  echo "drive: run stopped at $&reached s"
else
  meas tran vdsh find v(xrh.sd) at=3.9u
  meas tran vdh find v(xrh.d) at=3.9u
  meas tran vdsl find v(xrl.sd) at=3.9u
  meas tran vdl find v(xrl.d) at=3.9u
  let ron_high = (vdsh - vdh) / ((vdh - s_high + 0.1) / 100k)
  let ron_low  = (vdsl - vdl) / ((vdl - s_low + 0.1) / 100k)
  echo "ron_high_ohm = $&ron_high"
  echo "ron_low_ohm = $&ron_low"
  meas tran qe integ v.xe.vsd#branch from=190n to=4.05u
  meas tran qf integ v.xf.vsd#branch from=190n to=4.05u
  let qe_fc = qe * 1e15
  let qf_fc = qf * 1e15
  echo "boost_high_fc = $&qe_fc"
  echo "boost_low_fc = $&qf_fc"
  meas tran je integ v.xe.vcs#branch from=3.945u to=4.5u
  meas tran jf integ v.xf.vcs#branch from=3.945u to=4.5u
  let je_fc = je * 1e15
  let jf_fc = jf * 1e15
  echo "inject_high_fc = $&je_fc"
  echo "inject_low_fc = $&jf_fc"
  meas tran vunit find v(unit) at=1.05u
  let unit_pf = 1e-6 * 1e-6 * 1e12 / vunit
  echo "unit_pf = $&unit_pf"
  meas tran vseg find v(seg) at=4u
  let segment_kohm = vseg / 100n / 1000
  echo "segment_kohm = $&segment_kohm"
end
.endc
.end
"""

# ------------------------------------------------------------------------------
# OTA noise
# ------------------------------------------------------------------------------

# The gain stage with the chopper held and the line lifted, as in
# benches/noise.sp. The input-referred density is read on a log grid and the
# 1/f corner is fitted to it.
NOISE = PREAMBLE + """\
.include {root}/spice/intac_ota.sp
.include {root}/spice/intac_gainstage.sp

vdda  vdda  0 {{vdd}}
vrstn rstn  0 {{vdd}}
ibias vdda ibias 5u
xbias ibias vbn vbp vcn vcp vcm vdda 0 intac_bias

vexc exc 0 {{vdd}}
rb1  exc bp  2k
rb2  bp  0   2k
rb3  exc bn  2k
rb4  bn  0   2k
vsig bp  sp  dc 0 ac 1
rswp sp  inp 200
rswn bn  inn 200

xgs   inp inn outp outn vcm vbn vbp vcn vcp rstn vdda 0 intac_gainstage
xcwp  outp 0 cparasitic c=30f
xcwn  outn 0 cparasitic c=30f

.control
set num_threads=1
option sparse
op
noise v(outp, outn) vsig dec 10 100 1meg
rusage time
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
"""

# ------------------------------------------------------------------------------
# Clock generator, transistor view
# ------------------------------------------------------------------------------

# As benches/clkview.sp, cut to the first chopping period after GRSTN, which
# is all the skew needs.
CLOCK = PREAMBLE + """\
vddd    vddd     0        {{vdd}}
vclk    clk_src  0        pulse(0 {{vdd}} 1.25u 100p 100p 1.2499u 2.5u)
rclk    clk_src  clk      50
vrstn   rstn_src 0        pwl(0 0 5.6u 0 5.6001u {{vdd}})
rrstn   rstn_src rstn     50
vclkmark clkmark 0        pulse(0 0 {{1.25u+50p}} 100p 100p 1.2499u 2.5u)

xdut    clk rstn cha chb ph1 ph2 ph3 ph4 grstn vddd 0 intac_clkgen

cl_cha    cha    0  50f
cl_chb    chb    0  50f
cl_ph1    ph1    0  20f
cl_ph2    ph2    0  20f
cl_ph3    ph3    0  20f
cl_ph4    ph4    0  20f
cl_grstn  grstn  0  20f

.option method=gear reltol=1e-3 rshunt=1e10

.control
set num_threads=1
save clk rstn cha chb ph1 ph2 ph3 ph4 grstn
tran 0.25n {stop} 0 100n
rusage time
let reached = time[length(time) - 1]
if reached < {stop_check}
  echo "clock: run stopped at $&reached s"
else
  set wr_singlescale
  set wr_vecnames
  wrdata clock.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
end
.endc
.end
"""

# ------------------------------------------------------------------------------
# Chain passband record
# ------------------------------------------------------------------------------

# The chain as benches/chain.sp builds it, with the co-simulated clock
# generator and the solver of benches/bw.sp. The path capacitors start at
# the lag of the settled output (icd), as in the chain bench.
PASSBAND = PREAMBLE + """\
.include {root}/spice/intac_ota.sp
.include {root}/spice/intac_gainstage.sp
.include {root}/spice/intac_chopper.sp
.include {root}/spice/intac_top.sp
.include {cosim}

.param trst={trst} rampfrom=1 rampdfrom=1 tramp=2u icshift=-3m icd={icd}
.include {root}/benches/include/chain_fixture.sp

.subckt intac_top_cosim INP INN OUTAP OUTAN OUTBP OUTBN CLK RSTN IBIAS VDDA VDDD VSS
xclkgen  CLK RSTN CHA CHB PH1 PH2 PH3 PH4 GRSTN VDDD VSS   intac_clkgen_cosim
xcore    INP INN OUTAP OUTAN OUTBP OUTBN CHA CHB PH1 PH2 PH3 PH4 GRSTN
+        IBIAS VDDA VDDD VSS                               intac_core
.ends intac_top_cosim
xdut inp inn outap outan outbp outbn clk rstn ibias vdda vddd 0 intac_top_cosim

.param icp={{vdd/2+icshift}} icn={{vdd/2+icshift}} icin={{rampfrom*vdd/2}}
.ic v(xdut.xcore.cinp)={{icin}} v(xdut.xcore.cinn)={{icin}}
.ic v(xdut.xcore.xgain.gp)={{icin}} v(xdut.xcore.xgain.gn)={{icin}}
.ic v(xdut.xcore.xdemod.cp1)={{icp+icd}} v(outap)={{icp+icd}}
.ic v(xdut.xcore.xdemod.cp3)={{icp-icd}} v(outan)={{icp-icd}}
.ic v(xdut.xcore.xdemod.cn1)={{icn-icd}} v(outbn)={{icn-icd}}
.ic v(xdut.xcore.xdemod.cn3)={{icn+icd}} v(outbp)={{icn+icd}}

vsigp inp bp sin(0  {half_amplitude} {frequency})
vsign inn bn sin(0 -{half_amplitude} {frequency})

* At tt this record stopped at 152.5 us with 'timestep too small' at bp.
* With a breakpoint 50 ps into every clock edge, as include/dut_transistor.sp
* places for the transistor view, it ran to its end.
vclkmark clkmark 0 pulse(0 0 50p 100p 100p 1.2499u 2.5u)

.option method=gear reltol=1e-3 xtrtol=7 klu rshunt=1e12

.control
set num_threads=1
save v(inp) v(inn) v(outap) v(outan) v(outbp) v(outbn)
save v(clk) v(rstn) v(xdut.cha) v(xdut.chb) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.grstn)
tran 50n {stop} 0 100n
rusage time
let reached = time[length(time) - 1]
if reached < {stop_check}
  echo "passband: run stopped at $&reached s"
else
  let vin  = v(inp) - v(inn)
  let outa = v(outap) - v(outan)
  let outb = v(outbp) - v(outbn)
  set wr_singlescale
  set wr_vecnames
  let cha = v(xdut.cha)
  let chb = v(xdut.chb)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let grstn = v(xdut.grstn)
  wrdata passband_edges.dat clk rstn cha chb ph1 ph2 ph3 ph4 grstn
  linearize vin outa outb
  wrdata passband.dat vin outa outb
end
.endc
.end
"""


def cosim_view(text, netlist_text):
    """The co-simulation view without the kit cells that the netlist already holds."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    kept = []
    skipping = False
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt" and head[1] in defined:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and head and head[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"
