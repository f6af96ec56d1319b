* ==============================================================================
* intac_bootdrv.sp   constant-Vgs bootstrapped gate driver
* ==============================================================================

* wboost is the side of the square boost capacitor, wbot the width of the
* bottom-plate devices and wpass that of the pass device to G. The defaults
* suit one small demodulator switch, and the chopper passes larger values.
.subckt intac_bootdrv CK S G VDD VSS wboost=3.2u wbot=0.3u wpass=0.3u

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* CK high lifts G from the precharged top plate while xm3 still holds the
* bottom plate at VSS, so G starts as a plain VDD gate and the switch joins
* the bus to the path capacitor. About 1.5 ns later hold falls, then late
* rises and xm12 moves the bottom plate to S. When CK falls, late falls
* first, then hold returns the bottom plate to VSS, and only then is G pulled
* down, so the bottom plate never floats while G moves.

* CK inverter
xm1   ckb    CK     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm2   ckb    CK     VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* boost delay
* An RC after a minimum inverter. A long-channel inverter in its place kicked
* its own output 0.12 V outside the rails through its gate-drain capacitance.
xm13  cks    ckb    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm14  cks    ckb    VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xrd   cks    ckd    VSS    rhigh w=0.5e-6 l=26e-6                                                        $ about 100 kohm
xcd   ckd    VSS    cap_cmim w=3u l=3u                                                                  $ about 14 fF, 1.4 ns with xrd
xm21  ckd    ckb    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ the delay acts on the rising edge only

* lateb = nand(CK, ckd), late = not lateb
xm15  lateb  CK     nq     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm16  nq     ckd    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm17  lateb  CK     VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm18  lateb  ckd    VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm19  late   lateb  VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm20  late   lateb  VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* hold = nor(late, ckd)
* hold and late never overlap, so S never sees a path to VSS through xm12
* and xm3. Driven by lateb, xm3 turned on one gate before xm12 let go and
* took 2.7 fC from the path capacitor at every turn-off.
xm22  hold   late   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm23  hold   ckd    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm24  hold   late   nr     VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled
xm25  nr     ckd    VDD    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled

* ------------------------------------------------------------------------------
* Boost capacitor and bottom plate
* ------------------------------------------------------------------------------
xcb   top    bot    cap_cmim w={wboost} l={wboost}                                                      $ about five times the load on G
* Strong, because it also feeds most of G's charge during the plain step. A
* long or stacked device let top sag and cost 20 to 100% of Ron at slow.
xm4   top    G      VDD    top   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ recharges top to VDD while G is low; well at top
xm3   bot    hold   ns     VSS   sg13_lv_nmos w={wbot} l=0.13u ng=1 as={wbot*0.34e-6} ad={wbot*0.34e-6} ps={2*wbot+0.68e-6} pd={2*wbot+0.68e-6}  $ holds bot while G charges
* The reset is stacked because it holds S off for the whole phase. One device
* alone leaked more from the bus at fast.
xm27  ns     hold   VSS    VSS   sg13_lv_nmos w={wbot} l=0.13u ng=1 as={wbot*0.34e-6} ad={wbot*0.34e-6} ps={2*wbot+0.68e-6} pd={2*wbot+0.68e-6}  $ stacked with xm3
* A plain gate passes S up to VDD - Vt. Above that the boost is short of S,
* which lowers Vgs a little and never raises the oxide voltage.
xm12  bot    late   S      VSS   sg13_lv_nmos w={wbot} l=0.13u ng=1 as={wbot*0.34e-6} ad={wbot*0.34e-6} ps={2*wbot+0.68e-6} pd={2*wbot+0.68e-6}  $ bottom plate to S

* ------------------------------------------------------------------------------
* Pass device to G
* ------------------------------------------------------------------------------
xm5   G      pg     top    top   sg13_lv_pmos w={wpass} l=0.13u ng=1 as={wpass*0.34e-6} ad={wpass*0.34e-6} ps={2*wpass+0.68e-6} pd={2*wpass+0.68e-6}  $ top to G, Vsg held at VDD
xm6   pg     CK     bot    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ pg follows bot while CK is high
* Long and narrow, so xm6 wins the short fight at turn-on.
xm8   pg     G      top    top   sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pg to top while G is low

* ------------------------------------------------------------------------------
* G pull-down
* ------------------------------------------------------------------------------
xm9   G      VDD    gc     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ cascode, so no oxide sees G above VDD
xm10  gc     ckb    gd     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ G pull-down, off at once when CK rises
xm26  gd     hold   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ G pull-down waits for the bottom-plate reset

.ends intac_bootdrv
