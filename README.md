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
corner. Every figure comes from the schematic (no block is drawn yet) and,
unless a cell says otherwise, from the CI run of commit 908763a on a clean
clone (`bash .ci/run`, which runs `signoff run signoff/intac.toml`;
SIGNOFF OPEN, 32 minutes on 8 cores). Every row not met stands in
signoff/pending with its reason, and CI prints that list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_tt, gain_200hz | 37 to 39 dB | 37.56 dB (pair B; pair A 37.72) | no figure: the run stops at a CLK edge (77.5 us) on a NaN from the kit's PSP103 model; the co-simulated clock generator gives 37.93 dB (development run) | 37.97 dB (pair B; pair A 37.99) | chain (transistor view) |
| offset | 30 uV max, 8 samples at slow, -40 C and 85 C | | 0.17 to 0.96 uV at -40 C (7 of 8 samples; sample 6 stopped at 57.5 us on the same NaN), 0.22 to 1.14 uV at 85 C (8 of 8) | | offset (co-simulation view) |
| ripple | 10 uV max (stretch 2 uV) | | 0.76 to 1.23 uV at -40 C, 1.07 to 1.30 uV at 85 C, in the same 15 samples | | offset |
| bandwidth | 1.5 to 4.5 kHz | 2.67 kHz | 1.75 kHz | 4.18 kHz | bw (co-simulation view) |
| supply | 180 uA max | 105.5 uA | | | supply (transistor view) |
| oxide | 1.0 vdd max | 1.39 | 1.36 | 1.37 | drive |
| ota_pm | 55 deg min | 101 deg | 99 deg | 106 deg | loops |
| cmfb_pm | 55 deg min | 80 deg | 79 deg | 82 deg | loops |
| noise | 40 nV/rtHz max (stretch 25), estimate | 24.2 | | | noise (.noise folded with the read weight) |
| model_gain | 0.3 dB max | not built | | | model |
| clkgen_bench, clkgen_reset | 0 | 0 and 0 | | | clkgen (Icarus, RTL and netlist) |
| flow_setup, flow_hold, flow_route | 0 ns min, 0 | not built | | | flow |

The project's own rows in the same CI run: powerup_gain 38.02 dB at slow from
a cold start (powerup); bias_start, VCN 10 us after a supply ramp, 427, 479 and
381 mV at tt, slow and fast (startup); headroom (least Vds - Vdsat in the OTA
at both output peaks) 69, 61 and 71 mV; dcfb_corner 280, 241 and 388 Hz; the
clock generator's transistor view and co-simulation view with no edge off the
phase table at any corner and chopper gaps of 1.26 to 1.90 ns. The
demodulator alone (benches/demod.sp, development run) gives 2.56 kHz at tt.

The stops at slow come from the simulator, not from a fault found in the
circuit: the kit's PSP103 model takes the square root of a slightly negative
number for some biases, and ngspice then retries every smaller time step from
the NaN it made (doc/design_notes.rst, section 1, where the runs that found
it are listed).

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
| tools/ | set-up and netlist helpers; fpe_trap.c, a NaN trap for ngspice runs under gdb, and psp103_diag.sh, a build of the kit's PSP103 that reports runaway Newton iterates (diagnostics, not run by CI) |
