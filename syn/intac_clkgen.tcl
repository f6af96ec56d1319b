# ============================================================================
# intac_clkgen.tcl : map the clock generator to sg13g2_stdcell
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/syn
if {[info exists ::env(SYN_OUT)]} { set out_dir $::env(SYN_OUT) }
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang --keep-hierarchy rtl/intac_clkgen.sv
hierarchy -check -top intac_clkgen

# slang names each kept module after its instance
foreach part {core out} {
    set elaborated "intac_clkgen_${part}\$intac_clkgen.u_${part}"
    yosys rename $elaborated intac_clkgen_${part}
    yosys chtype -map $elaborated intac_clkgen_${part} intac_clkgen
}

# ----------------------------------------------------------------------------
# Generic synthesis and mapping
# ----------------------------------------------------------------------------

# The state machine and the output stage stay separate modules, because the
# co-simulation view takes them from two different netlists.
synth -top intac_clkgen
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_clean
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_merge -share_all
opt_clean -purge

# ----------------------------------------------------------------------------
# Ties and port buffers
# ----------------------------------------------------------------------------

# An output port must not share a net with another port or an input, because
# the SPICE subcircuit cannot short two of its ports.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit -mapped

# ----------------------------------------------------------------------------
# Co-simulation parts
# ----------------------------------------------------------------------------

select intac_clkgen_core
write_verilog -noattr -noexpr -nohex -nodec -selected $out_dir/intac_clkgen_core.v
select -clear
write_json $out_dir/intac_clkgen_parts.json

# ----------------------------------------------------------------------------
# Flat transistor view
# ----------------------------------------------------------------------------

flatten
opt_clean -purge
hierarchy -top intac_clkgen
check -assert -noinit -mapped
tee -o $out_dir/intac_clkgen_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/intac_clkgen.v
write_json $out_dir/intac_clkgen.json
