* ==============================================================================
* intac_gainstage.sp   capacitively coupled gain stage around intac_ota
* ==============================================================================

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* GP and GN are the OTA inputs. OUTN feeds back to GP and OUTP to GN.
.subckt intac_gainstage_fb INP INN OUTP OUTN GP GN VCM VBN VBP RSTN VDDA VSS

* input and feedback capacitors
xc1   INP GP cap_cmim w=73e-6 l=73e-6             $ Cin 8.0 pF
xc2   INN GN cap_cmim w=73e-6 l=73e-6             $ Cin 8.0 pF
xc3   OUTN GP cap_cmim w=8e-6 l=8e-6              $ Cfb 97 fF, Cin/82
xc4   OUTP GN cap_cmim w=8e-6 l=8e-6              $ Cfb 97 fF, Cin/82

* DC feedback, P side
* The output is first filtered by 12 Mohm and 1.7 pF, so the element only sees
* about 1/6 of the chopped swing and stays in its linear range. The filter
* resistor is large so its charging current does not load the output within a
* quarter.
xr1   OUTN rn1 VSS rhigh w=0.5e-6 l=1352e-6       $ 3 x 4 Mohm in series
xr2   rn1 rn2 VSS rhigh w=0.5e-6 l=1352e-6
xr3   rn2 fbp VSS rhigh w=0.5e-6 l=1352e-6
xc5   fbp VSS cap_cmim w=33.7e-6 l=33.7e-6        $ 1.7 pF, 20 us with the resistor
xm1    fbp    VG     ep1    VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ element, four units in series
xm2    ep1    VG     ep2    VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3    ep2    VG     ep3    VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4    ep3    VG     GP     VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DC feedback, N side
xr5   OUTP rp1 VSS rhigh w=0.5e-6 l=1352e-6
xr6   rp1 rp2 VSS rhigh w=0.5e-6 l=1352e-6
xr7   rp2 fbn VSS rhigh w=0.5e-6 l=1352e-6
xc6   fbn VSS cap_cmim w=33.7e-6 l=33.7e-6
xm5    fbn    VG     en1    VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm6    en1    VG     en2    VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7    en2    VG     en3    VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8    en3    VG     GN     VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* element gate bias
* The replica is 65 element units in parallel with its source at VCM, so each
* element unit carries I(replica)/65 near VCM. Its drain sits a follower's Vgs
* above VG, because a diode-connected replica falls out of saturation at fast
* (Vds near 5 mV) and the element then conducts six times more than intended.
* The follower is biased by an off NMOS, so its Vgs is small at slow, where the
* PMOS stack needs headroom, and large at fast. It is too slow to sit inside
* the replica loop, so xc8 carries rd to VG above a few hundred hertz.
xm9    rd     VG     VCM    VSS   sg13_lv_nmos w=9.75u l=10u ng=65 as=1.875p ad=1.875p ps=34.9u pd=34.9u  $ replica, 65 fingers of 0.15 um
xm26   VDDA   rd     VG     VSS   sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ follower, weak for a large Vgs at fast
xm27   VG     VSS    VSS    VSS   sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ off-state follower bias, 6 pA at slow to 60 nA at fast
xm10   rs1    VBP    VDDA   VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ stack of ten, about 1 nA from VBP
xm17   rs2    VBP    rs1    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm18   rs3    VBP    rs2    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm19   rs4    VBP    rs3    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm20   rs5    VBP    rs4    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm21   rs6    VBP    rs5    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm22   rs7    VBP    rs6    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm23   rs8    VBP    rs7    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm24   rs9    VBP    rs8    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm25   rd     VBP    rs9    VDDA  sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc7    VG     VCM    cap_cmim w=7e-6 l=7e-6                          $ keeps VG on VCM during steps
xc8    rd     VG     cap_cmim w=51.6e-6 l=51.6e-6                    $ 4 pF, replica loop margin near 90 deg at every corner

* reset switches
xm11   OUTN   rst    GP     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ closed while RSTN is low
xm12   OUTN   RSTN   GP     VDDA  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm13   OUTP   rst    GN     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14   OUTP   RSTN   GN     VDDA  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm15   rst    RSTN   VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset inverter
xm16   rst    RSTN   VDDA   VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw1  GP VSS cparasitic c=5f
xcw2  GN VSS cparasitic c=5f
xcw3  fbp VSS cparasitic c=3f
xcw4  fbn VSS cparasitic c=3f
xcw5  VG VSS cparasitic c=3f
xcw6  rd VSS cparasitic c=3f

.ends intac_gainstage_fb

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
.subckt intac_gainstage INP INN OUTP OUTN VCM VBN VBP VCN VCP RSTN VDDA VSS
xota  GP GN OUTP OUTN VCM VBN VBP VCN VCP VDDA VSS intac_ota
xfb   INP INN OUTP OUTN GP GN VCM VBN VBP RSTN VDDA VSS intac_gainstage_fb
.ends intac_gainstage
