#!/usr/bin/env python3
# ============================================================================
# cosim_view.py : clock generator with its state machine in Icarus
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

PORTS = ["CLK", "RSTN", "CHA", "CHB", "PH1", "PH2", "PH3", "PH4", "GRSTN",
         "VDDD", "VSS"]
CORE_INPUTS = ["CLK", "RSTN"]
CORE_OUTPUTS = ["CHOP_A", "CHOP_B", "PHASE_1", "PHASE_2", "PHASE_3",
                "PHASE_4", "RUNNING"]
OUT_PORTS = CORE_OUTPUTS + ["CHA", "CHB", "PH1", "PH2", "PH3", "PH4", "GRSTN",
                            "VDDD", "VSS"]

# ----------------------------------------------------------------------------
# Bridge timing
# ----------------------------------------------------------------------------

# The output stage's own transistors and the output bridges' edges already
# give the transistor view's delay from CLK to every output within 0.3 ns at
# tt, so the input bridges and Icarus add next to nothing. Their 1 ns
# defaults would put every edge 1.3 ns late.
SENSE_DELAY = "10p"
CORE_DELAY = "10p"
BRIDGE_EDGE = "0.1n"


def core_ports(verilog):
    text = Path(verilog).read_text()
    match = re.search(r"module\s+intac_clkgen_core\s*\(([^)]*)\)", text)
    if not match:
        sys.exit(f"{verilog}: no module intac_clkgen_core")
    return [name.strip() for name in match.group(1).split(",")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("core_verilog")
    parser.add_argument("core_image", help="compiled core as d_cosim loads it")
    parser.add_argument("output_stage", help="SPICE of intac_clkgen_out")
    parser.add_argument("output")
    args = parser.parse_args()

    # d_cosim maps its vectors onto the module's ports in order
    expected = CORE_INPUTS + CORE_OUTPUTS
    found = core_ports(args.core_verilog)
    if found != expected:
        sys.exit(f"core ports {found} differ from {expected}")

    digital_in = [f"{name.lower()}_d" for name in CORE_INPUTS]
    digital_out = [f"{name.lower()}_d" for name in CORE_OUTPUTS]
    stage_in = [name.lower() for name in CORE_OUTPUTS]

    rule = "* " + "=" * 76
    text = [
        rule,
        f"* {Path(args.output).name} : clock generator, state machine in Icarus",
        rule,
        "",
        f".subckt intac_clkgen_cosim {' '.join(PORTS)}",
        "",
        "* state machine",
        f"ain    [ {' '.join(CORE_INPUTS)} ] [ {' '.join(digital_in)} ] clkgen_sense",
        f"acore  [ {' '.join(digital_in)} ] [ {' '.join(digital_out)} ] clkgen_core",
        f"aout   [ {' '.join(digital_out)} ] [ {' '.join(stage_in)} ] clkgen_drive",
        "",
        "* output stage as transistors",
        f"xout   {' '.join(stage_in)} CHA CHB PH1 PH2 PH3 PH4 GRSTN VDDD VSS intac_clkgen_out",
        "",
        f".model clkgen_sense adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}}",
        f"+ rise_delay={SENSE_DELAY} fall_delay={SENSE_DELAY})",
        f".model clkgen_drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}}",
        f"+ input_load=1f t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})",
        f".model clkgen_core d_cosim simulation=\"ivlng\" delay={CORE_DELAY}",
        f"+ sim_args=[\"{args.core_image}\"]",
        ".ends intac_clkgen_cosim",
        "",
        Path(args.output_stage).read_text().rstrip(),
        "",
    ]
    Path(args.output).write_text("\n".join(text))


if __name__ == "__main__":
    main()
