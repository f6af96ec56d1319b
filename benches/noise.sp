INTAC gain stage noise, closed-loop gain and output resistance at 50 kHz
* ==============================================================================
* noise.sp   Gain stage noise, gain and output resistance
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
vsig bp  sp  dc 0 ac 1
rswp sp  inp 200
rswn bn  inn 200

* ------------------------------------------------------------------------------
* Gain stage and line loads
* ------------------------------------------------------------------------------
* The output current source is zero except in the output-resistance run. The
* 0 V sources sense the line current so it can be taken out of Zo. The line is
* lifted (rls to 1 Tohm) for the unloaded response, so the line's own rise
* below 50 kHz is not read as peaking.

xgs   inp inn outp outn vcm vbn vbp vcn vcp rstn vdda 0 intac_gainstage
iop   0 outp dc 0 ac 0
ion   0 outn dc 0 ac 0
vlp   outp lp 0
vln   outn ln 0
rlsp  lp lsp 1m
rlsn  ln lsn 1m
xcwp  lp 0 cparasitic c=30f
xcwn  ln 0 cparasitic c=30f
xrlp  lsp lcp 0 rhigh w=0.5e-6 l=338e-6
xrln  lsn lcn 0 rhigh w=0.5e-6 l=338e-6
xclp  lcp 0 cap_cmim w=81.6e-6 l=81.6e-6
xcln  lcn 0 cap_cmim w=81.6e-6 l=81.6e-6

* ------------------------------------------------------------------------------
* Path-resistor term
* ------------------------------------------------------------------------------
* A spare line resistor, fed 100 nA for its value and alone in its own .noise
* run, checks that rhigh gives 4kTR before the path term is built on it.

xrt   rtn 0 0 rhigh w=0.5e-6 l=338e-6
xrv   rvn 0 0 rhigh w=0.5e-6 l=338e-6
irv   0 rvn 100n
btemp tcel 0 v=temper

.control
set num_threads=1
option sparse
op
let tkelvin = v(tcel) + 273.15
let rline = v(rvn) / 100n

* unloaded response: high-pass corner and peaking
alter rlsp = 1e12
alter rlsn = 1e12
ac dec 40 10 10meg
let gain = vdb(outp, outn)
meas ac unloaded_50k find gain at=50k
meas ac unloaded_max max gain from=10 to=1meg
let fcut = unloaded_50k - 3
meas ac corner_hz when gain=fcut rise=1

* loaded gain
alter rlsp = 1m
alter rlsn = 1m
ac lin 1 50k 50k
let gain50k_db = vdb(outp, outn)

* closed-loop output resistance per output at 50 kHz
alter vsig ac = 0
alter iop ac = 1
alter ion ac = -1
ac lin 1 50k 50k
let zo = (v(outp) - v(outn)) / (2 - i(vlp) + i(vln))

* input-referred noise at 50 kHz, then the spare line resistor alone
alter iop ac = 0
alter ion ac = 0
alter vsig ac = 1
noise v(outp, outn) vsig lin 1 50k 50k
let vn_first = inoise_spectrum * 1e9
set vn_first = "$&vn_first"
noise v(rtn) vsig lin 1 50k 50k

* The estimate takes the gain-stage term times 1.63, the readout factor of
* the output weight (7.5 us observed in each 20 us), and adds the path
* resistors of both lines through the read duty of 3/16, as power.
let k = 1.380649e-23
let peak_db = ac1.unloaded_max - ac1.unloaded_50k
let gain50k_unloaded_db = ac1.unloaded_50k
let gain50k_db = ac2.gain50k_db
let zo_kohm = mag(ac3.zo) / 1000
let rhigh_noise_ratio = noise4.onoise_spectrum^2 / (4 * k * op1.tkelvin * op1.rline)
let vn_gain_nv = $vn_first
let rpath = op1.rline + zo_kohm * 1000
let vn_path_nv = sqrt(2 * 4 * k * op1.tkelvin * rpath / 0.1875) / 10^(gain50k_db / 20) * 1e9
let vn_nv = sqrt((1.63 * vn_gain_nv)^2 + vn_path_nv^2)
let fhp_hz = ac1.corner_hz
let rline_kohm = op1.rline / 1000

echo "line resistor $&rline_kohm kohm, rhigh noise over 4kTR $&rhigh_noise_ratio"
echo "high-pass corner $&fhp_hz Hz, peaking above 50 kHz $&peak_db dB"
echo "fhp_hz = $&fhp_hz"
echo "unloaded gain at 50 kHz $&gain50k_unloaded_db dB"
echo "gain50k_db = $&gain50k_db"
echo "zo_kohm = $&zo_kohm"
echo "peak_db = $&peak_db"
echo "vn_gain_nv = $&vn_gain_nv"
echo "vn_path_nv = $&vn_path_nv"
echo "vn_nv = $&vn_nv"
.endc

.end
