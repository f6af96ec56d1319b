* ==============================================================================
* intac_chopdrv.sp   bootstrapped gate driver of the input chopper
* ==============================================================================

* The chopper keeps the first-cut driver. The lean demodulator driver
* (intac_bootdrv) at the chopper's sizes stopped every chain run with
* 'timestep too small' at the bridge node within a few periods, and this one
* does not. wboost is the side of the square boost capacitor, wbot the width
* of the bottom-plate reset and wpass that of the pass device to G.
.subckt intac_chopdrv CK S G VDD VSS wboost=3.2u wbot=0.3u wpass=0.3u

* ------------------------------------------------------------------------------
* Sequencing logic
* ------------------------------------------------------------------------------
* A rising CK first lifts G to a plain VDD from the charged boost capacitor.
* The bottom plate moves from VSS to S only after the RC delay, so the bus has
* joined the path capacitor before G rises above VDD. The en and hold pair
* never overlap, so S never sees the VSS pull-down.

* CK inverter
xm1   ckb    CK     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm2   ckb    CK     VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* boost delay
* The delay is an rhigh and MIM pair. A long-channel pull-up in its place
* kicked late 0.17 V outside the rails with its own channel charge.
xm3   slow   ckb    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm4   slow   ckb    VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xr1   slow   late   VSS    rhigh w=0.5e-6 l=26e-6                                                        $ 100 kohm, about 3 ns with xc2
xc2   late   VSS    cap_cmim w=4.5u l=4.5u                                                              $ 30 fF

* request = CK and late
xm5   reqb   CK     nq1    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm6   nq1    late   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm7   reqb   CK     VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm8   reqb   late   VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm9   req    reqb   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm10  req    reqb   VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* en = nor(reqb, hold)
xm11  en     reqb   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm12  en     hold   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm13  en     reqb   nq2    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled
xm14  nq2    hold   VDD    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled

* hold = nor(req, en)
xm15  hold   req    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm16  hold   en     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm17  hold   req    nq3    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled
xm18  nq3    en     VDD    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled

* enb for the PMOS half of the bottom-plate gate
xm19  enb    en     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm20  enb    en     VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* G pull-down waits for CK low and hold, so the bottom plate is at VSS before G
* falls. It takes the buffered copy of CK, so it lets go only after pg has
* started down. Released with CK itself, G was kicked 55 mV below VSS.
xm21  holdb  hold   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm22  holdb  hold   VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm23  off    slow   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm24  off    holdb  VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm25  off    slow   nq4    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled
xm26  nq4    holdb  VDD    VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, doubled
xm37  offb   off    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xm38  offb   off    VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* ------------------------------------------------------------------------------
* Boost capacitor and its switches
* ------------------------------------------------------------------------------
xcb   top    bot    cap_cmim w={wboost} l={wboost}                                                      $ boost capacitor, several times the gate load

* top plate recharge and pass to G, both in the well at top
xm27  top    G      VDD    top   sg13_lv_pmos w={wpass} l=0.13u ng=1 as={wpass*0.34e-6} ad={wpass*0.34e-6} ps={2*wpass+0.68e-6} pd={2*wpass+0.68e-6}  $ recharges top; as strong as xm28, so G's first step comes from VDD and bot does not dip
xm28  G      pg     top    top   sg13_lv_pmos w={wpass} l=0.13u ng=1 as={wpass*0.34e-6} ad={wpass*0.34e-6} ps={2*wpass+0.68e-6} pd={2*wpass+0.68e-6}  $ passes top to G, Vsg held at VDD; strong, so G follows bot down at turn-off

* pass-gate control follows the bottom plate while CK is high
* pg is released to VDD only once the bottom plate is back at VSS. Pulling it
* up at the CK edge lifts the bottom plate through xm31 and overstresses G.
xm29  pg     offb   pu     VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ turns xm28 off while CK is low
xm41  pu     CK     VDD    VDD   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ releases pg at the CK edge, ahead of the G pull-down
xm30  pg     CK     bot    VSS   sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ first pull of pg; long, so G's first step is slow enough for the bottom-plate reset to hold bot
xm31  pg     G      bot    VSS   sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeps pg at bot above VDD-Vt, weak against xm29

* bottom plate to VSS while held, to S while boosted
xm32  bot    hold   nr     VSS   sg13_lv_nmos w={wbot} l=0.13u ng=1 as={wbot*0.34e-6} ad={wbot*0.34e-6} ps={2*wbot+0.68e-6} pd={2*wbot+0.68e-6}  $ bottom plate reset, holds bot while G charges
* The reset is stacked because it holds S off for the whole phase. One device
* alone leaked about 0.6 nA from the path capacitor at fast.
xm40  nr     hold   VSS    VSS   sg13_lv_nmos w={wbot} l=0.13u ng=1 as={wbot*0.34e-6} ad={wbot*0.34e-6} ps={2*wbot+0.68e-6} pd={2*wbot+0.68e-6}  $ stacked with xm32
xm33  bot    en     S      VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ bottom plate to S, low end; minimum for boost charge
xm34  bot    enb    S      VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ bottom plate to S, high end; minimum for boost charge

* G pull-down with a cascode, so no oxide sees G above VDD
xm35  G      VDD    gc     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ cascode, Vgd at most S
xm36  gc     off    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ G pull-down

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw1  top    VSS    cparasitic c=0.2f
xcw2  bot    VSS    cparasitic c=0.2f
xcw3  G      VSS    cparasitic c=0.2f
xcw4  gc     VSS    cparasitic c=1f
* Every internal node also carries 1 fF of wire, a few um of metal. With
* junction charge alone, the stacked nodes (nq2 sat 0.17 V above VDD) let the
* request NAND's edge stop the chopper at slow with 'timestep too small' at
* the bridge node, 3.6 ns after a CHB edge; 0.1 fF still stopped it. With
* 1 fF the chopper alone ran 2.5 ms at six process and temperature corners.
xcw5  ckb    VSS    cparasitic c=1f
xcw6  slow   VSS    cparasitic c=1f
xcw7  reqb   VSS    cparasitic c=1f
xcw8  nq1    VSS    cparasitic c=1f
xcw9  req    VSS    cparasitic c=1f
xcw10 en     VSS    cparasitic c=1f
xcw11 nq2    VSS    cparasitic c=1f
xcw12 hold   VSS    cparasitic c=1f
xcw13 nq3    VSS    cparasitic c=1f
xcw14 enb    VSS    cparasitic c=1f
xcw15 holdb  VSS    cparasitic c=1f
xcw16 off    VSS    cparasitic c=1f
xcw17 nq4    VSS    cparasitic c=1f
xcw18 offb   VSS    cparasitic c=1f
xcw19 pg     VSS    cparasitic c=1f
xcw20 pu     VSS    cparasitic c=1f
xcw21 nr     VSS    cparasitic c=1f

.ends intac_chopdrv
