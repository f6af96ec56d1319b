INTAC OTA operating point and saturation margins at the output peaks
* ==============================================================================
* ota_op.sp   OTA saturation margins at both output peaks
* ==============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/intac_bias.sp
.include ../spice/intac_ota.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
ibias vdda ibias 5u
xbias ibias vbn vbp vcn vcp vcm vdda 0 intac_bias

* ------------------------------------------------------------------------------
* OTA in a resistive copy of the gain stage
* ------------------------------------------------------------------------------
* The resistors hold the capacitor ratio of the gain stage at DC, so a 5 mV
* differential input puts the outputs near VCM +/- 0.205 V. They are large so
* they barely load the outputs when the open-loop gain is read.

vinp sp vcm 0
vinn sn vcm 0
rinp sp gp 1meg
rinn sn gn 1meg
rfbp outn gp 82meg
rfbn outp gn 82meg
xota gp gn outp outn vcm vbn vbp vcn vcp vdda 0 intac_ota

.control
set num_threads=1
let worst = 1
let worst_peak = 0
set worst_dev = none
let vcm_v = 0
let itotal_ua = 0

* zero input, then each peak
* The second op at each peak rescales the input so the differential output is
* exactly +/-0.41 V whatever the loop gain.
foreach side 0 -1 1
  let vin = 2.5m * $side
  alter vinp dc = $&vin
  alter vinn dc = -$&vin
  op
  if $side = 0
    let vcm_v = v(vcm)
    let itotal_ua = -i(vdda) * 1e6
    let vid0 = v(gp) - v(gn)
    let vod0 = v(outp) - v(outn)
    set vid0 = "$&vid0"
    set vod0 = "$&vod0"
  else
    let vin = vin * 0.41 / abs(v(outp) - v(outn))
    alter vinp dc = $&vin
    alter vinn dc = -$&vin
    op
    let apeak = abs((v(outp) - v(outn) - $vod0) / (v(gp) - v(gn) - $vid0))
    let apeak_db = 20 * log10(apeak)
    echo "large-signal open-loop gain at this peak $&apeak_db dB"
  end
  let vod = v(outp) - v(outn)
  echo "peak: vin $&vin V per side, outp $&v(outp) V, outn $&v(outn) V"
  let margin = @n.xota.xcore.xm1.nsg13_lv_nmos[vds] - @n.xota.xcore.xm1.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm1
  end
  let margin = @n.xota.xcore.xm2.nsg13_lv_nmos[vds] - @n.xota.xcore.xm2.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm2
  end
  let margin = @n.xota.xcore.xm3.nsg13_lv_nmos[vds] - @n.xota.xcore.xm3.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm3
  end
  let margin = @n.xota.xcore.xm10.nsg13_lv_nmos[vds] - @n.xota.xcore.xm10.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm10
  end
  let margin = @n.xota.xcore.xm11.nsg13_lv_nmos[vds] - @n.xota.xcore.xm11.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm11
  end
  let margin = @n.xota.xcore.xm12.nsg13_lv_nmos[vds] - @n.xota.xcore.xm12.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm12
  end
  let margin = @n.xota.xcore.xm13.nsg13_lv_nmos[vds] - @n.xota.xcore.xm13.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm13
  end
  let margin = @n.xota.xcore.xm14.nsg13_lv_nmos[vds] - @n.xota.xcore.xm14.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm14
  end
  let margin = @n.xota.xcore.xm15.nsg13_lv_nmos[vds] - @n.xota.xcore.xm15.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm15
  end
  let margin = @n.xota.xcore.xm18.nsg13_lv_nmos[vds] - @n.xota.xcore.xm18.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm18
  end
  let margin = @n.xota.xcore.xm19.nsg13_lv_nmos[vds] - @n.xota.xcore.xm19.nsg13_lv_nmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm19
  end
  let margin = @n.xota.xcore.xm4.nsg13_lv_pmos[vds] - @n.xota.xcore.xm4.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm4
  end
  let margin = @n.xota.xcore.xm5.nsg13_lv_pmos[vds] - @n.xota.xcore.xm5.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm5
  end
  let margin = @n.xota.xcore.xm6.nsg13_lv_pmos[vds] - @n.xota.xcore.xm6.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm6
  end
  let margin = @n.xota.xcore.xm7.nsg13_lv_pmos[vds] - @n.xota.xcore.xm7.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm7
  end
  let margin = @n.xota.xcore.xm8.nsg13_lv_pmos[vds] - @n.xota.xcore.xm8.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm8
  end
  let margin = @n.xota.xcore.xm9.nsg13_lv_pmos[vds] - @n.xota.xcore.xm9.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm9
  end
  let margin = @n.xota.xcore.xm22.nsg13_lv_pmos[vds] - @n.xota.xcore.xm22.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm22
  end
  let margin = @n.xota.xcore.xm23.nsg13_lv_pmos[vds] - @n.xota.xcore.xm23.nsg13_lv_pmos[vdss]
  if margin < worst
    let worst = margin
    let worst_peak = vod
    set worst_dev = xm23
  end
end

* open-loop gain near zero
alter vinp dc = 0.05m
alter vinn dc = -0.05m
op
let a0 = abs((v(outp) - v(outn) - $vod0) / (v(gp) - v(gn) - $vid0))
let a0_db = 20 * log10(a0)

let vdsmargin_min_mv = worst * 1000
echo "least margin in $worst_dev at vod = $&worst_peak V"
echo "vdsmargin_min_mv = $&vdsmargin_min_mv"
echo "vcm_v = $&vcm_v"
echo "itotal_ua = $&itotal_ua"
echo "a0_db = $&a0_db"
.endc

.end
