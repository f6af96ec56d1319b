# INTAC

INTAC is chopper instrumentation-amplifier hard IP for bridge sensors (pressure,
strain) on IHP SG13G2 with sg13_lv devices, run from one supply of 1.08 V to
1.32 V. Its main figure is an untrimmed input offset of at most 30 uV down to a
1.08 V supply. The bridge signal is chopped at 50 kHz, amplified by 38 dB in a
capacitively coupled gain stage around a folded-cascode OTA, and demodulated by
a fully differential 4-path commutated-capacitor filter, whose paired path
capacitors cancel the amplifier's offset.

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
corner. Every figure comes from the schematic (no block is drawn yet). Unless
a cell says otherwise, it comes from the CI run of commit c07571d on a clean
clone (`bash .ci/run`, which runs `signoff run signoff/intac.toml`); "dev"
marks a development run of the same bench with `signoff sim` on the netlists
of the commit that carries this README. Every row not met stands in
signoff/pending with its reason, and CI prints that list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_tt, gain_200hz | 37 to 39 dB | 37.56 dB (pair B; pair A 37.72), dev | no figure: the run stops at a CLK edge (67.5 us); the co-simulated clock generator gives 37.93 dB, dev | 37.96 dB | chain (transistor view) |
| offset | 30 uV max, 8 samples at slow, -40 C and 85 C | | 0.09 to 1.77 uV in 11 of 16 samples; 5 stopped ('timestep too small') | | offset (co-simulation view) |
| ripple | 10 uV max (stretch 2 uV) | | 0.87 to 1.42 uV in the same 11 samples | | offset |
| bandwidth | 1.5 to 4.5 kHz | 2.67 kHz | 1.75 kHz | 4.18 kHz | bw (co-simulation view) |
| supply | 180 uA max | 105.5 uA | | | supply (transistor view) |
| oxide | 1.0 vdd max | 1.41 | 1.38 | 1.39 | drive |
| ota_pm | 55 deg min | 101 deg, dev | 99 deg, dev | 106 deg, dev | loops |
| cmfb_pm | 55 deg min | 80 deg, dev | 79 deg, dev | 82 deg, dev | loops |
| noise | 40 nV/rtHz max (stretch 25), estimate | 24.2 | | | noise (.noise folded with the read weight) |
| model_gain | 0.3 dB max | not built | | | model |
| clkgen_bench, clkgen_reset | 0 | 0 and 0 | | | clkgen (Icarus, RTL and netlist) |
| flow_setup, flow_hold, flow_route | 0 ns min, 0 | not built | | | flow |

The project's own rows in the same CI run: powerup_gain 38.02 dB at slow from
a cold start (powerup); bias_start, VCN 10 us after a supply ramp, 427, 479 and
381 mV at tt, slow and fast (startup); headroom (least Vds - Vdsat in the OTA
at both output peaks) 61 to 71 mV; dcfb_corner 241 to 388 Hz; the clock
generator's transistor view and co-simulation view with no edge off the phase
table at any corner and chopper gaps of 1.26 to 1.90 ns. The loops bench had
no crossover at slow in that run, because its operating point fell back to a
transient one; with the .nodeset now in the bench, the margins in the table
come from a development run. The demodulator alone (benches/demod.sp) gives
2.56 kHz at tt.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine that has the ihp-sg13g2 kit
under PDK_ROOT and the tools of this project's machine image (ngspice, Yosys,
Icarus Verilog and signoff):

```
make sim     # builds the clock generator and runs the chain bench at typical
make test    # the tests: pytest, then signoff run on every configuration in signoff/
```

Both install the Python packages of requirements.txt first (numpy, scipy,
matplotlib, pytest, gdstk). `.ci/run` calls `make test`.

## 4 Sign-off

`signoff` is a tool this project needs. It is not part of the project and is
taken as installed. `signoff run signoff/intac.toml` runs the benches at the
corners of the locked limits (signoff/intac.limits.toml) and judges each figure
against its limit. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, intac_top at the top; the chopper's own driver is intac_chopdrv |
| rtl/, syn/ | the clock generator and its Yosys synthesis to sg13g2_stdcell |
| benches/ | ngspice decks; benches/include holds the chain fixture |
| meas/ | figure extraction (sine fit, offset and ripple, bandwidth fit) |
| sizing/ | gm/ID sweep of the kit devices and its generated tables |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests of meas/, with cases/ |
| benches/clkgen/ | Icarus benches of the clock generator's RTL and netlist |
| doc/ | design review and design notes |
| tools/ | set-up and netlist helpers; fpe_trap.c, a NaN trap for ngspice runs under gdb (a diagnostic, not run by CI) |
