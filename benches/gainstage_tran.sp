INTAC gain stage chopped square-wave response, droop and input common mode
* ==============================================================================
* gainstage_tran.sp   Gain stage droop under a chopped 5 mV input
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
* Bridge, chopped signal and switch resistance
* ------------------------------------------------------------------------------
* The chopper is held as two series sources that swap sign every 10 us, so the
* gain stage sees a +/-5 mV square wave at 50 kHz with 5 ns edges. It starts
* from zero, so the operating point is the settled state of a zero-mean wave.

vexc exc 0 {vdd}
rb1  exc bp  2k
rb2  bp  0   2k
rb3  exc bn  2k
rb4  bn  0   2k
vchp sp  bp  pwl(
+ 0 0 0.005u +2.5m 10.000u +2.5m 10.005u -2.5m 20.000u -2.5m 20.005u
+ +2.5m 30.000u +2.5m 30.005u -2.5m 40.000u -2.5m 40.005u +2.5m 50.000u
+ +2.5m 50.005u -2.5m 60.000u -2.5m 60.005u +2.5m 70.000u +2.5m 70.005u
+ -2.5m 80.000u -2.5m 80.005u +2.5m 90.000u +2.5m 90.005u -2.5m 100.000u
+ -2.5m)
echn sn  bn  sp bp -1
rswp sp  inp 200
rswn sn  inn 200

* ------------------------------------------------------------------------------
* Gain stage and line loads
* ------------------------------------------------------------------------------
* The line stays connected here, which loads the output harder than the
* switched demodulator does. A second run lifts it (rls to 1 Tohm) to show the
* droop of the feedback element alone.

xgs   inp inn outp outn vcm vbn vbp vcn vcp rstn vdda 0 intac_gainstage
xcwp  outp 0 cparasitic c=30f
xcwn  outn 0 cparasitic c=30f
rlsp  outp lsp 1m
rlsn  outn lsn 1m
xrlp  lsp lcp 0 rhigh w=0.5e-6 l=338e-6
xrln  lsn lcn 0 rhigh w=0.5e-6 l=338e-6
xclp  lcp 0 cap_cmim w=81.6e-6 l=81.6e-6
xcln  lcn 0 cap_cmim w=81.6e-6 l=81.6e-6

* ------------------------------------------------------------------------------
* Solver
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(xgs.gp) v(xgs.gn) v(vcm) v(lcp) v(lcn)
tran 10n 100u

* quarter 2 and quarter 4 of the last period, 80 to 100 us
* The ideal gain is the Cin/Cfb ratio of the kit's cap_cmim model, 82.3.
let vod = v(outp) - v(outn)
let vic = (v(xgs.gp) + v(xgs.gn)) / 2 - v(vcm)
meas tran quarter1 avg vod from=80u to=85u
meas tran quarter2 avg vod from=85u to=90u
meas tran quarter4 avg vod from=95u to=100u
meas tran vic_mean avg vic from=80u to=100u
let droop_ratio = (quarter2 - quarter4) / (2 * 82.3 * 5m)
let q1_ratio = (quarter1 - quarter4) / (2 * 82.3 * 5m)
let vin_offset_mv = vic_mean * 1000
set droop_ratio = "$&droop_ratio"
set q1_ratio = "$&q1_ratio"
set vin_offset_mv = "$&vin_offset_mv"

* the same with the line lifted
alter rlsp = 1e12
alter rlsn = 1e12
tran 10n 100u
let vod = v(outp) - v(outn)
meas tran lifted1 avg vod from=80u to=85u
meas tran lifted2 avg vod from=85u to=90u
meas tran lifted4 avg vod from=95u to=100u
let droop_unloaded = (lifted2 - lifted4) / (2 * 82.3 * 5m)
let q1_unloaded = (lifted1 - lifted4) / (2 * 82.3 * 5m)

echo "loaded: quarter-1 ratio $q1_ratio, quarter-2 ratio $droop_ratio"
echo "line lifted: quarter-1 ratio $&q1_unloaded, quarter-2 ratio $&droop_unloaded"
echo "droop_ratio = $droop_ratio"
echo "droop_unloaded = $&droop_unloaded"
echo "vin_offset_mv = $vin_offset_mv"
.endc

.end
