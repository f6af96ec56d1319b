Case noise
xamp inp inn op 0 case_amp
.end
