.subckt case_demod IN OUT VSS
r1 IN OUT 1meg
c1 OUT VSS 10p
.ends case_demod
