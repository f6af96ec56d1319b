* ==============================================================================
* chain_start.sp   Stated start values of the floating plates
* ==============================================================================

* The Cin input plates start at the bridge common mode and every path
* capacitor at the DC level of its OTA output line, so the records need no
* long settling. In reset the OTA outputs sit at VCM, which the bias divides
* from the supply as vdd/2, and the reset switches tie the OTA inputs to
* them, so the inputs start at VCM too. The powerup bench shows the start with
* nothing stated. icd is each path capacitor's share of the output at t = 0,
* +A Vin / 2 in quarters 1 and 2 of the P line, set by alterparam.
.param icp={vdd/2} icn={vdd/2} icd=0

.ic v(xdut.xcore.cinp)={vdd/2} v(xdut.xcore.cinn)={vdd/2}
.ic v(xdut.xcore.xgain.gp)={vdd/2} v(xdut.xcore.xgain.gn)={vdd/2}
.ic v(xdut.xcore.xdemod.cp1)={icp+icd} v(outap)={icp+icd}
.ic v(xdut.xcore.xdemod.cp3)={icp-icd} v(outan)={icp-icd}
.ic v(xdut.xcore.xdemod.cn1)={icn-icd} v(outbn)={icn-icd}
.ic v(xdut.xcore.xdemod.cn3)={icn+icd} v(outbp)={icn+icd}
