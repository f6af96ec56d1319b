* ==============================================================================
* chain_start.sp   Stated start values of the floating plates
* ==============================================================================

* Every path capacitor starts at the DC level of its OTA output line, so the
* records need no long settling. The CMFB holds that level 6.5 mV below VCM
* at slow and -40 C, 0 mV at slow and 85 C, 4 mV at tt and 2 mV at fast
* (development runs). The offset and bw benches start 3 mV below vdd/2
* (icshift), which halves the worst start error of the offset bench's Vin = 0
* window, and the chain starts at vdd/2. The Cin input plates and the OTA inputs
* start at VCM when the analog supply starts at full value, and at 0 V when
* it ramps from 0 V. Held at VCM under a supply at 0 V, they opened the reset
* switches' PMOS, lifted the CMFB averager to 0.86 V during the ramp, and the
* OTA left reset with its inputs 0.39 V below VCM. The powerup bench shows
* the start with nothing stated. icd is each path capacitor's share of the
* output at t = 0, +A Vin / 2 in quarters 1 and 2 of the P line, set by
* alterparam.
.param icp={vdd/2+icshift} icn={vdd/2+icshift} icd=0 icin={rampfrom*vdd/2}

.ic v(xdut.xcore.cinp)={icin} v(xdut.xcore.cinn)={icin}
.ic v(xdut.xcore.xgain.gp)={icin} v(xdut.xcore.xgain.gn)={icin}
.ic v(xdut.xcore.xdemod.cp1)={icp+icd} v(outap)={icp+icd}
.ic v(xdut.xcore.xdemod.cp3)={icp-icd} v(outan)={icp-icd}
.ic v(xdut.xcore.xdemod.cn1)={icn-icd} v(outbn)={icn-icd}
.ic v(xdut.xcore.xdemod.cn3)={icn+icd} v(outbp)={icn+icd}
