* ==============================================================================
* chain_start.sp   Stated start values of the floating plates
* ==============================================================================

* The Cin input plates start at the bridge common mode and every path
* capacitor at the DC level of its OTA output line, so the records need no
* long settling. Each deck first runs an operating point in reset, then sets
* icp and icn from v(xdut.xcore.op) and v(xdut.xcore.on) by alterparam. icd
* is the quarter's share of a DC input, +A Vin / 2 in quarters 1 and 2 of the
* P line.
.param icp={vdd/2} icn={vdd/2} icd=0

.ic v(xdut.xcore.cinp)={vdd/2} v(xdut.xcore.cinn)={vdd/2}
.ic v(xdut.xcore.xdemod.cp1)={icp+icd} v(outap)={icp+icd}
.ic v(xdut.xcore.xdemod.cp3)={icp-icd} v(outan)={icp-icd}
.ic v(xdut.xcore.xdemod.cn1)={icn-icd} v(outbn)={icn-icd}
.ic v(xdut.xcore.xdemod.cn3)={icn+icd} v(outbp)={icn+icd}
