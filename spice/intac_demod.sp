* ==============================================================================
* intac_demod.sp   fully differential 4-path demodulator
* ==============================================================================

* Paths 2 and 4 are the output ports, so their capacitors sit on OUTAP, OUTAN,
* OUTBP and OUTBN. Paths 1 and 3 are cp1, cp3, cn1 and cn3.
.subckt intac_demod INP INN PH1 PH2 PH3 PH4 OUTAP OUTAN OUTBP OUTBN VDDD VSS

* ------------------------------------------------------------------------------
* Line resistors
* ------------------------------------------------------------------------------
xrp1  INP    rp1    VSS    rhigh w=0.5e-6 l=78e-6                        $ 4 x 254 kohm, with Zo and Ron about 1.19 Mohm
xrp2  rp1    rp2    VSS    rhigh w=0.5e-6 l=78e-6
xrp3  rp2    rp3    VSS    rhigh w=0.5e-6 l=78e-6
xrp4  rp3    busp   VSS    rhigh w=0.5e-6 l=78e-6
xrn1  INN    rn1    VSS    rhigh w=0.5e-6 l=78e-6                        $ matched to the P line
xrn2  rn1    rn2    VSS    rhigh w=0.5e-6 l=78e-6
xrn3  rn2    rn3    VSS    rhigh w=0.5e-6 l=78e-6
xrn4  rn3    busn   VSS    rhigh w=0.5e-6 l=78e-6

* ------------------------------------------------------------------------------
* P line paths
* ------------------------------------------------------------------------------
xmp1  busp   gp1    cp1    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron near 3 kohm at slow, 0.8 fC of channel
xmp2  busp   gp2    OUTAP  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xmp3  busp   gp3    cp3    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xmp4  busp   gp4    OUTAN  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xdp1  PH1    busp   gp1    VDDD  VSS   intac_bootdrv
xdp2  PH2    busp   gp2    VDDD  VSS   intac_bootdrv
xdp3  PH3    busp   gp3    VDDD  VSS   intac_bootdrv
xdp4  PH4    busp   gp4    VDDD  VSS   intac_bootdrv
xcp1  cp1    VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=10                                                     $ 10 units of 1 pF
xcp2  OUTAP  VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=9                                                      $ 9 units, 1 pF more outside
xcp3  cp3    VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=10                                                     $ 10 units of 1 pF
xcp4  OUTAN  VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=9                                                      $ 9 units, 1 pF more outside

* ------------------------------------------------------------------------------
* N line paths
* ------------------------------------------------------------------------------
xmn1  busn   gn1    cn1    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xmn2  busn   gn2    OUTBN  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xmn3  busn   gn3    cn3    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xmn4  busn   gn4    OUTBP  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matched to xmp1
xdn1  PH1    busn   gn1    VDDD  VSS   intac_bootdrv
xdn2  PH2    busn   gn2    VDDD  VSS   intac_bootdrv
xdn3  PH3    busn   gn3    VDDD  VSS   intac_bootdrv
xdn4  PH4    busn   gn4    VDDD  VSS   intac_bootdrv
xcn1  cn1    VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=10                                                     $ 10 units of 1 pF
xcn2  OUTBN  VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=9                                                      $ 9 units, 1 pF more outside
xcn3  cn3    VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=10                                                     $ 10 units of 1 pF
xcn4  OUTBP  VSS    cap_cmim w=25.8e-6 l=25.8e-6 m=9                                                      $ 9 units, 1 pF more outside

.ends intac_demod
