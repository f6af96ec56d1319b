.subckt case_amp INP INN OUT VSS
r1 INP OUT 10k
r2 INN OUT 10k
.ends case_amp
