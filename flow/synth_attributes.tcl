# ==============================================================================
# synth_attributes.tcl   dont_touch in OpenROAD's form
# ==============================================================================

# OpenROAD's Verilog reader takes dont_touch as an integer and stops on the
# RTL's "true", so the kept cells get the value 1 and stay dont_touch there.
setattr -set dont_touch 1'b1 c:* a:dont_touch %i
