Case chain
.include ../spice/case_amp.sp
xamp inp inn op 0 case_amp
xdemod op out 0 case_demod
.end
