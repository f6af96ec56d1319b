INTAC bias and gain stage start-up from a supply ramp
* ==============================================================================
* startup.sp   Start-up of the self-biased cascode bias and the reset state
* ==============================================================================

* The bias's cascode loop (VCN, VBP) also holds with no current. This bench
* ramps the supply from 0 V over 20 us with RSTN low, as the powerup bench
* does, with the bias loaded by the gain stage and its OTA, and releases RSTN
* at 25.6 us.
* It prints:
*   vcn_mv   VCN 10 us after the ramp, 0 when the cascode loop has not started
*   icm_mv   the OTA inputs' common mode less VCM, 100 us after the release
*            (printed, not judged: the reset switches tie the inputs to the
*            outputs, whose common mode the CMFB is still settling)

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/intac_bias.sp
.include ../spice/intac_ota.sp
.include ../spice/intac_gainstage.sp

* ------------------------------------------------------------------------------
* Supply, reset and bias
* ------------------------------------------------------------------------------

vdda  vdda   0 pwl(0 0 20u {vdd})
vrst  rstsrc 0 pwl(0 0 25.6u 0 25.7u {vdd})
rrst  rstsrc rstn 50
ibias vdda ibias 5u
xbias ibias vbn vbp vcn vcp vcm vdda 0 intac_bias

* ------------------------------------------------------------------------------
* Gain stage with its inputs at the bridge common mode
* ------------------------------------------------------------------------------

* The chopper is left out: both Cin plates sit on the bridge midpoint through
* the bridge's 1 kohm, as in the precharge quarter.
vexc  exc  0 pwl(0 0 20u {vdd})
rb1   exc  bm  2k
rb2   bm   0   2k
cpad  bm   0   1p
xgain bm bm op on vcm vbn vbp vcn vcp rstn vdda 0 intac_gainstage

* the demodulator's lines and paths as seen from the OTA outputs, estimated
xlp op 0 cap_cmim w=25.8e-6 l=25.8e-6
xln on 0 cap_cmim w=25.8e-6 l=25.8e-6

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vcn) v(vcm) v(xgain.gp) v(xgain.gn)
tran 100n 300u 0 100n
rusage time
let reached = time[length(time) - 1]
if reached < 299.9e-6
  echo "startup: run stopped at $&reached s"
else
  meas tran vcn_v find v(vcn) at=30u
  meas tran gp_v find v(xgain.gp) at=125.6u
  meas tran gn_v find v(xgain.gn) at=125.6u
  meas tran vcm_v find v(vcm) at=125.6u
  let vcn_mv = 1000 * vcn_v
  let icm_mv = 1000 * ((gp_v + gn_v) / 2 - vcm_v)
  echo "vcn_mv = $&vcn_mv"
  echo "icm_mv = $&icm_mv"
end
.endc

.end
