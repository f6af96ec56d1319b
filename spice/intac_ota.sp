* ==============================================================================
* intac_ota.sp   folded-cascode OTA with continuous-time CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* Output averager
* ------------------------------------------------------------------------------
* The outputs are averaged by rhigh and MIM before the CMFB error pair, so the
* pair sits at VCM whatever the differential swing. An NMOS pair on the outputs
* themselves loses its tail at the low output peak at slow. The averager is its
* own subcircuit so the loop bench can break the CMFB loop at CMS.
.subckt intac_ota_avg OUTP OUTN CMS VDDA VSS
xr1    OUTP   CMS    VSS   rhigh w=0.5e-6 l=5408e-6                $ 16 Mohm, light differential load
xr2    OUTN   CMS    VSS   rhigh w=0.5e-6 l=5408e-6                $ matched to xr1
xc1    OUTP   CMS    cap_cmim w=6.3e-6 l=6.3e-6                     $ 60 fF, averager above the rhigh corner
xc2    OUTN   CMS    cap_cmim w=6.3e-6 l=6.3e-6                     $ matched to xc1
* The 8 pF is split between the rails, so CMS rides at half the supply
* during a supply ramp. Held at VSS, it started at 0 V, the loop drove both
* outputs to VDDA for tens of us, and the OTA inputs followed them in reset.
xc3    CMS    VSS    cap_cmim w=51.6e-6 l=51.6e-6                   $ 4 pF, half of the 8 pF that sets the CMFB crossover
xc4    CMS    VDDA   cap_cmim w=51.6e-6 l=51.6e-6                   $ 4 pF, the other half, to VDDA
xcw1   CMS    VSS    cparasitic c=3f
.ends intac_ota_avg

* ------------------------------------------------------------------------------
* OTA core
* ------------------------------------------------------------------------------
.subckt intac_ota_core INP INN OUTP OUTN CMS VCM VBN VBP VCN VCP VDDA VSS

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xm1    foldn  INP    tail   VSS   sg13_lv_nmos w=120u l=1u ng=24 as=24.0p ad=22.8p ps=135.2u pd=124.6u  $ 35 uA at 0.3 A/m, weak inversion keeps Vgs near 0.35 V at slow
xm2    foldp  INN    tail   VSS   sg13_lv_nmos w=120u l=1u ng=24 as=24.0p ad=22.8p ps=135.2u pd=124.6u  $ matched to xm1
xm3    tail   VBN    VSS    VSS   sg13_lv_nmos w=280u l=2u ng=56 as=54.7p ad=53.2p ps=311.9u pd=301.3u  $ 70 uA at 0.125 A/um per um of L, vdsat near 0.1 V at slow

* ------------------------------------------------------------------------------
* Top current sources
* ------------------------------------------------------------------------------
xm4    foldp  VBP    VDDA   VDDA  sg13_lv_pmos w=88u l=2u ng=16 as=17.6p ad=15.1p ps=103.4u pd=92.2u  $ 22 uA, pair share plus the branch less the CMFB share
xm5    foldn  VBP    VDDA   VDDA  sg13_lv_pmos w=88u l=2u ng=16 as=17.6p ad=15.1p ps=103.4u pd=92.2u  $ matched to xm4
xm6    foldp  cmy    VDDA   VDDA  sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  $ 20 uA, CMFB share
xm7    foldn  cmy    VDDA   VDDA  sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  $ matched to xm6

* ------------------------------------------------------------------------------
* PMOS cascodes
* ------------------------------------------------------------------------------
xm8    OUTP   VCP    foldp  VDDA  sg13_lv_pmos w=100u l=2u ng=20 as=20.6p ad=19.0p ps=119.2u pd=107.6u  $ 5 uA, long for gm/gds near 300
xm9    OUTN   VCP    foldn  VDDA  sg13_lv_pmos w=100u l=2u ng=20 as=20.6p ad=19.0p ps=119.2u pd=107.6u  $ matched to xm8

* ------------------------------------------------------------------------------
* NMOS cascodes and sinks
* ------------------------------------------------------------------------------
xm10   OUTP   VCN    botp   VSS   sg13_lv_nmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u  $ weak inversion for low Vdsat at the low output peak, long for gm/gds
xm11   OUTN   VCN    botn   VSS   sg13_lv_nmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u  $ matched to xm10
xm12   botp   VBN    VSS    VSS   sg13_lv_nmos w=28u l=4u ng=4 as=6.9p ad=5.5p ps=38.8u pd=29.5u  $ 5 uA, low branch current for output resistance
xm13   botn   VBN    VSS    VSS   sg13_lv_nmos w=28u l=4u ng=4 as=6.9p ad=5.5p ps=38.8u pd=29.5u  $ matched to xm12

* ------------------------------------------------------------------------------
* CMFB error amplifier
* ------------------------------------------------------------------------------
xm14   cmx    CMS    cmt    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=4.4p ad=3.8p ps=27.5u pd=21.5u  $ 2.5 uA, weak inversion at VCM like the input pair
xm15   cmy    VCM    cmt    VSS   sg13_lv_nmos w=20u l=1u ng=4 as=4.4p ad=3.8p ps=27.5u pd=21.5u  $ matched to xm14
xm18   cmt    VBN    VSS    VSS   sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 2.5 uA
xm19   cmt    VBN    VSS    VSS   sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 2.5 uA
xm22   cmy    cmy    VDDA   VDDA  sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 2.5 uA, mirrors 1:8 into xm6 and xm7
xm23   cmx    cmx    VDDA   VDDA  sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ matches the Vds of the two halves

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw1  foldp VSS cparasitic c=5f
xcw2  foldn VSS cparasitic c=5f
xcw3  OUTP VSS cparasitic c=5f
xcw4  OUTN VSS cparasitic c=5f
xcw5  cmy VSS cparasitic c=3f

.ends intac_ota_core

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------
.subckt intac_ota INP INN OUTP OUTN VCM VBN VBP VCN VCP VDDA VSS
xcore  INP INN OUTP OUTN cms VCM VBN VBP VCN VCP VDDA VSS intac_ota_core
xavg   OUTP OUTN cms VDDA VSS intac_ota_avg
.ends intac_ota
