INTAC gain stage OTA and CMFB loop gains by Tian's method
* ==============================================================================
* loops.sp   OTA and CMFB loop phase margins in the gain stage
* ==============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/intac_bias.sp
.include ../spice/intac_ota.sp
.include ../spice/intac_gainstage.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdda  vdda  0 {vdd}
vrstn rstn  0 {vdd}
ibias vdda ibias 5u
xbias ibias vbn vbp vcn vcp vcm vdda 0 intac_bias

* ------------------------------------------------------------------------------
* Bridge and held chopper
* ------------------------------------------------------------------------------

vexc exc 0 {vdd}
rb1  exc bp  2k
rb2  bp  0   2k
rb3  exc bn  2k
rb4  bn  0   2k
rswp bp  inp 200
rswn bn  inn 200

* ------------------------------------------------------------------------------
* Gain stage opened at the OTA inputs and at the CMFB sense node
* ------------------------------------------------------------------------------
* The gain stage is built from its own parts so the probes can sit inside it.
* The level shifters between the OTA outputs and the feedback network hold the
* outputs at the peaks of a 5 mV input (0.205 V per side) while the feedback
* element and the OTA inputs stay at VCM, as they do under a chopped input.
* Shifting through the element instead turns it off and leaves the operating
* point to leakage.

xfb   inp inn outpf outnf gp gn vcm vbn vbp rstn vdda 0 intac_gainstage_fb
vshp  outp outpf dc 0
vshn  outn outnf dc 0
vtp   gp  gpi dc 0 ac 0
vtn   gn  gni dc 0 ac 0
itp   0   gp  dc 0 ac 0
itn   0   gn  dc 0 ac 0
xcore gpi gni outp outn cmsi vcm vbn vbp vcn vcp vdda 0 intac_ota_core
xavg  outp outn cmso vdda 0 intac_ota_avg
vtc   cmso cmsi dc 0 ac 0
itc   0    cmso dc 0 ac 0

* ------------------------------------------------------------------------------
* Line loads
* ------------------------------------------------------------------------------

xcwp  outp 0 cparasitic c=30f
xcwn  outn 0 cparasitic c=30f
xrlp  outp lcp 0 rhigh w=0.5e-6 l=338e-6
xrln  outn lcn 0 rhigh w=0.5e-6 l=338e-6
xclp  lcp 0 cap_cmim w=81.6e-6 l=81.6e-6
xcln  lcn 0 cap_cmim w=81.6e-6 l=81.6e-6

* The operating point at slow, -40 C failed gmin and source stepping, and
* ngspice's transient operating point left the replica loop (VG, rd) at a
* third of its value and the outputs at the rail. A hint near the settled
* replica loop lets source stepping converge; the hint is not a start value.
.nodeset v(xfb.vg)=0.7 v(xfb.rd)=0.82

.control
set num_threads=1
let ota_pm_deg = 180
let cmfb_pm_deg = 180
let ota_ugf_mhz = 0
let cmfb_ugf_mhz = 0
let run = 0

* Tian: a unit voltage in the break, then a unit current into its driven side
foreach vdc 0 0.205
  alter vshp dc = $vdc
  alter vshn dc = -$vdc

  alter vtp ac = 1
  alter vtn ac = -1
  ac dec 40 1k 1g
  let v1 = v(gp)
  let i1 = i(vtp)
  set p1 = $curplot
  alter vtp ac = 0
  alter vtn ac = 0
  alter itp ac = 1
  alter itn ac = -1
  ac dec 40 1k 1g
  let t = -1 / (1 - 1 / (2 * ({$p1}.i1 * v(gp) - {$p1}.v1 * i(vtp)) + {$p1}.v1 + i(vtp)))
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac crossover when tmag=1 fall=1
  meas ac phase_at find tph at=crossover
  let pm = 180 + phase_at
  let ugf_mhz = crossover / 1e6
  echo "differential loop at output shift $vdc V: unity gain $&ugf_mhz MHz, margin $&pm deg"
  if pm < ota_pm_deg
    let ota_pm_deg = pm
    let ota_ugf_mhz = ugf_mhz
  end
  alter itp ac = 0
  alter itn ac = 0

  alter vtc ac = 1
  ac dec 40 1k 1g
  let v1 = v(cmso)
  let i1 = i(vtc)
  set p1 = $curplot
  alter vtc ac = 0
  alter itc ac = 1
  ac dec 40 1k 1g
  let t = -1 / (1 - 1 / (2 * ({$p1}.i1 * v(cmso) - {$p1}.v1 * i(vtc)) + {$p1}.v1 + i(vtc)))
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac crossover when tmag=1 fall=1
  meas ac phase_at find tph at=crossover
  let pm = 180 + phase_at
  let ugf_mhz = crossover / 1e6
  echo "CMFB loop at output shift $vdc V: unity gain $&ugf_mhz MHz, margin $&pm deg"
  if pm < cmfb_pm_deg
    let cmfb_pm_deg = pm
    let cmfb_ugf_mhz = ugf_mhz
  end
  alter itc ac = 0
end

echo "ota_pm_deg = $&ota_pm_deg"
echo "ota_ugf_mhz = $&ota_ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
.endc

.end
