* ==============================================================================
* chain_blocks.sp   Every INTAC block, for the chain benches
* ==============================================================================

.include ../../spice/intac_bias.sp
.include ../../spice/intac_ota.sp
.include ../../spice/intac_gainstage.sp
.include ../../spice/intac_bootdrv.sp
.include ../../spice/intac_chopdrv.sp
.include ../../spice/intac_chopper.sp
.include ../../spice/intac_demod.sp
