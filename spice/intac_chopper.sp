* ==============================================================================
* intac_chopper.sp   bootstrapped NMOS input chopper
* ==============================================================================

.subckt intac_chopper INP INN OUTP OUTN CHA CHB VDDD VSS

* ------------------------------------------------------------------------------
* Straight pair, state A
* ------------------------------------------------------------------------------
xm1   INP    ga1    OUTP   VSS   sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=2.55p ps=29.4u pd=22.04u  $ Ron under 200 ohm at slow with Vgs near 0.85 VDD
xm2   INN    ga2    OUTN   VSS   sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=2.55p ps=29.4u pd=22.04u  $ matched to xm1
xd1   CHA    INP    ga1    VDDD  VSS   intac_chopdrv wboost=12u wbot=2u wpass=4u
xd2   CHA    INN    ga2    VDDD  VSS   intac_chopdrv wboost=12u wbot=2u wpass=4u

* ------------------------------------------------------------------------------
* Crossed pair, state B
* ------------------------------------------------------------------------------
xm3   INP    gb1    OUTN   VSS   sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=2.55p ps=29.4u pd=22.04u  $ matched to xm1
xm4   INN    gb2    OUTP   VSS   sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=2.55p ps=29.4u pd=22.04u  $ matched to xm1
xd3   CHB    INP    gb1    VDDD  VSS   intac_chopdrv wboost=12u wbot=2u wpass=4u
xd4   CHB    INN    gb2    VDDD  VSS   intac_chopdrv wboost=12u wbot=2u wpass=4u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw1  ga1    VSS    cparasitic c=2f
xcw2  ga2    VSS    cparasitic c=2f
xcw3  gb1    VSS    cparasitic c=2f
xcw4  gb2    VSS    cparasitic c=2f

.ends intac_chopper
