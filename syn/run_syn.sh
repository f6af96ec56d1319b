#!/bin/sh
# ============================================================================
# run_syn.sh : synthesize intac_clkgen to its two simulation views
# ============================================================================
set -eu

cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
export TMPDIR="${TMPDIR:-/tmp}"

out=${SYN_OUT:-build/syn}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
kit_spice=$cells/spice/sg13g2_stdcell.spice

mkdir -p $out
SYN_OUT=$out yosys -q -l $out/yosys.log -c syn/intac_clkgen.tcl

# ----------------------------------------------------------------------------
# Transistor view
# ----------------------------------------------------------------------------

python3 syn/json2spice.py $out/intac_clkgen.json "$kit_spice" $out/intac_clkgen.sp

# ----------------------------------------------------------------------------
# Co-simulation view
# ----------------------------------------------------------------------------

# iverilog reports the kit's ifnone specify paths as unsupported and still
# compiles, so its messages go to a log and only its exit code counts.
iverilog -o $out/intac_clkgen_core.vvp -s intac_clkgen_core $out/intac_clkgen_core.v \
    $cells/verilog/sg13g2_stdcell.v $cells/verilog/sg13g2_udp.v 2> $out/iverilog.log ||
    { cat $out/iverilog.log >&2; exit 1; }

python3 syn/json2spice.py $out/intac_clkgen_parts.json "$kit_spice" \
    $out/intac_clkgen_out.sp --top intac_clkgen_out \
    --ports "CHOP_A CHOP_B PHASE_1 PHASE_2 PHASE_3 PHASE_4 RUNNING CHA CHB PH1 PH2 PH3 PH4 GRSTN VDDD VSS"
python3 syn/cosim_view.py $out/intac_clkgen_core.v "$(cd $out && pwd)/intac_clkgen_core.vvp" \
    $out/intac_clkgen_out.sp $out/intac_clkgen_cosim.sp
python3 tools/bundle_cells.py $out/intac_clkgen_cosim.sp "$kit_spice" $out/intac_clkgen_cosim.sp

echo "wrote $out/intac_clkgen.sp $out/intac_clkgen_cosim.sp"
