# INTAC

INTAC is chopper instrumentation-amplifier hard IP for bridge sensors (pressure,
strain) on IHP SG13G2 with sg13_lv devices, run from one supply of 1.08 V to
1.32 V. Its main figure is an untrimmed input offset of at most 30 uV down to a
1.08 V supply. The bridge signal is chopped at 50 kHz, amplified by 38 dB in a
capacitively coupled gain stage around a folded-cascode OTA, and demodulated by
a fully differential 4-path commutated-capacitor filter, whose paired path
capacitors cancel the amplifier's offset. The demodulator and its gate driver
are drawn, DRC clean and LVS matched, and every chain bench simulates their
extraction.

## 1 Block diagram

```
 bridge            input chopper      gain stage (VDDA)          4-path demodulator (VDDD)
 INP --+--------->  4 NMOS with   --> Cin --+-- Cfb --+   R    bus  PH1 PH2 PH3 PH4
 INN --+            bootstrapped      Cin --|  OTA    |-- OP -/\/\-- /   /   /   /  --> OUTAP = Cp2
                    drivers             CMFB, DC fb,  |-- ON -/\/\-- (same)          --> OUTAN = Cp4
                    (CHA, CHB)          reset (GRSTN) |                              --> OUTBP = Cn4
                                                                                     --> OUTBN = Cn2
 CLK, RSTN --> clock generator (sg13g2_stdcell): CHA CHB PH1..PH4 GRSTN
 IBIAS ------> bias mirrors: VBN VBP VCN VCP VCM
```

## 2 Results

The table gives every row of the specification with its figure at each
corner; the datasheet (doc/datasheet.rst) has the full electrical
characteristics. The chain rows (function_tt, gain_200hz, offset, ripple,
bandwidth, supply and the own row powerup_gain) simulate the extracted
demodulator and its drivers, with every other block from its schematic; the
block rows (ota_pm, cmfb_pm, noise) run on the schematic, and oxide on the
extracted driver. Unless a cell says otherwise, the figures come from the CI
run of commit a019337 on a clean clone (`bash .ci/run`, which ended before
its faults, because the model bench hung there); bandwidth and the model rows
come from development runs of 60ec974 (`signoff sim` at the three corners),
after the two fixes that run made necessary. Every row not met stands in
signoff/pending with its reason, and CI prints that list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_tt, gain_200hz | 37 to 39 dB | 37.961 dB (pair B; pair A 38.010) | 37.557 dB (pair B; pair A 37.631) | 38.028 dB (pair B; pair A 38.041) | chain (transistor view, extracted demodulator) |
| offset | 30 uV max, 8 samples at slow, -40 C and 85 C | | 0.17 to 1.56 uV at -40 C, 0.15 to 0.83 uV at 85 C (16 of 16 samples) | | offset (co-simulation view, extracted demodulator) |
| ripple | 10 uV max (stretch 2 uV) | | 3.70 to 4.07 uV at -40 C, 4.16 to 4.34 uV at 85 C | | offset |
| bandwidth | 1.5 to 4.5 kHz | 2.56 kHz | 1.70 kHz | 3.99 kHz | bw (co-simulation view, extracted demodulator) |
| supply | 180 uA max | 105.8 uA | | | supply (transistor view, extracted demodulator) |
| oxide | 1.0 vdd max | 1.112 | 1.124 | 1.107 | drive (extracted driver; not met, out of reach with the switch bulk at VSS) |
| ota_pm | 55 deg min | 101 deg | 99 deg | 106 deg | loops |
| cmfb_pm | 55 deg min | 80 deg | 79 deg | 82 deg | loops, one path connected (h1 to h3). With every switch open (h0) the margin is lower and not given here |
| noise | 40 nV/rtHz max (stretch 25), estimate | 24.2 | | | noise (.noise folded with the read weight) |
| demod_bandwidth | 1.5 to 4.5 kHz | 2.47 kHz | 1.58 kHz | 4.11 kHz | demod (extracted demodulator alone, SIGNOFF PASS) |
| model_gain | 0.3 dB max | 0.008 dB | 0.030 dB | 0.020 dB | model (block parameters at the corner against a co-simulated chain record) |
| clkgen_bench, clkgen_reset | 0 | 0 and 0 | | | clkgen (Icarus, RTL and synthesized netlist) |
| flow_setup, flow_hold, flow_route | 0 ns min, 0 | 748.74 ns, 0.125 ns, 0 (worst of slow and fast, 5% derate) | | | flow (OpenROAD stock flow) |

The project's own rows in the same runs: powerup_gain 37.92 dB at slow from
a cold start (powerup); bias_start, VCN 10 us after a supply ramp, 381 to
479 mV (startup); headroom 61 to 71 mV, and -37.0 mV at ff, 85 C and 1.08 V
(headroom_hot_low, not met, out of reach for this output stage by the
analysis and three attempts in the design notes); dcfb_corner 241 to 388 Hz;
both views of the clock generator with no edge off the phase table at any
corner and chopper gaps of 1.26 to 2.0 ns; the routed clock generator's
netlist with no failure and no unknown output in the Icarus benches; and
model_passband, the model's own 200 Hz gain, 37.56 to 37.99 dB. The drive
bench, on the extracted driver, also prints the demodulator switch's Ron
(3.0, 8.0 and 2.8 kohm at tt, slow and fast) and the charge drawn from the
path capacitor per firing (8.4, 6.8 and 13.5 fC).

The model's long records (`make model-records`, at tt) put the 1/f corner
after chopping below 0.1 Hz, give 7.0 uV of ripple over 10 s, and an offset
sigma of 0.66 uV over 1000 mismatch draws. The IP measures about 0.30 mm2
(`make area`): the drawn demodulator 0.149 mm2, the routed clock generator
0.0034 mm2 and an estimate of 0.153 mm2 for the other blocks.

### Drawn and routed blocks

The demodulator is drawn by layout/intac_demod.py from the kit's PCells:
76 path-capacitor units of 1 pF in one common-centroid array with a ring of
44 dummy units, the eight line resistors as interleaved straight rhigh
segments, the eight switches in one row and the eight drivers in one row
beneath them. It measures 420.0 by 354.0 um (148,690 um2); the driver cell
is 29.0 by 14.9 um. Both are DRC clean and match their schematics in LVS
(`signoff run signoff/demod.toml`, SIGNOFF PASS in the same CI run).

![intac_demod layout](doc/plots/intac_demod_layout.png)

The clock generator is placed and routed by the kit's stock OpenROAD flow
(`make flow`, flow/run.py): a 3,429 um2 core in a 96.2 by 96.2 um die, with
no route violation and positive setup and hold slack at slow and fast under
a 5% derate.

![intac_clkgen layout](doc/plots/intac_clkgen_layout.png)

## 3 Set-up and use

Two commands do all the set-up on a fresh machine that has the ihp-sg13g2 kit
under PDK_ROOT and the tools of this project's machine image (ngspice, Yosys,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout
and signoff):

```
make sim     # builds the clock generator, draws the demodulator, runs the chain bench at typical
make test    # the tests: pytest, then signoff run on every configuration in signoff/
```

Both install the Python packages of requirements.txt first (numpy, scipy,
matplotlib, pytest, gdstk, pillow). `.ci/run` calls `make test`. Other
targets: `make flow` routes the clock generator, `make area` prints the
area table, `make model-records` runs the model's long records,
`make crossings` the block benches at the corner crossings, and `make plots`
and `make datasheet-table` draw the datasheet's plots and print its table
from a sign-off run.

Each output must carry 1 pF in total (reader and wiring included) and no DC
load, because paths 2 and 4 hold 9 of their 10 pF on chip. The bandwidth
falls as the load grows, so a load well above 1 pF fails the
bandwidth row at slow, and the figures hold for 1 pF alone.

## 4 Sign-off

`signoff` is a tool this project needs. It is not part of the project and is
taken as installed. `signoff run signoff/intac.toml` runs the benches at the
corners of the locked limits (signoff/intac.limits.toml) and judges each figure
against its limit; `signoff run signoff/demod.toml` checks the drawn
demodulator's DRC and LVS and runs its own bandwidth bench on its extraction. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, intac_top at the top; the chopper's own driver is intac_chopdrv |
| rtl/, syn/ | the clock generator and its Yosys synthesis to sg13g2_stdcell |
| flow/ | the clock generator's OpenROAD flow configuration and run.py, which routes it and times it at slow and fast |
| model/ | the error and noise model, its command bench and its long records |
| benches/ | ngspice decks; benches/include holds the chain fixture; crossings.toml runs the block benches at the corner crossings (`make crossings`, outside CI) |
| meas/ | figure extraction (sine fit, offset and ripple, bandwidth fit, start-up time, gate-oxide voltage) |
| sizing/ | gm/ID sweep of the kit devices and its generated tables |
| signoff/ | configurations (intac.toml for the chain and blocks, demod.toml for the drawn demodulator alone), locked limits, pending list |
| tests/ | pytest tests of meas/, with cases/; faults/ holds the planted faults that signoff applies to a copy |
| benches/clkgen/ | Icarus benches of the clock generator's RTL and netlist |
| layout/ | intac_demod.py, the gdstk script that draws the demodulator and its driver from the kit's PCells into build/gds/ (never committed) and the layout plot doc/plots/intac_demod_layout.png |
| doc/ | datasheet, design review and design notes; plots/ holds generated PNG plots; records/ holds the oxide row's three attempt records, which its locked out_of_reach entries name |
| tools/ | set-up and netlist helpers, the area estimate, the datasheet's plot and table scripts; fpe_trap.c, a NaN trap for ngspice runs under gdb, and psp103_diag.sh, a build of the kit's PSP103 that reports runaway Newton iterates (diagnostics, not run by CI) |
