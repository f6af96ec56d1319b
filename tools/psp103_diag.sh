#!/bin/sh
# ==============================================================================
# psp103_diag.sh   Diagnostic PSP103 build that reports runaway iterates
# ==============================================================================
#
# A diagnostic, not run by CI, and never used for a figure. It copies the
# kit's own PSP103 source to build/psp103_diag, adds one report after the
# model reads its terminal voltages, and compiles psp103.osdi there. Every
# evaluation with a junction voltage, Vgs or Vds beyond DIAG_LIMIT volts
# (10 by default) prints a line "psp103diag" with the time and the node
# voltages, behind ngspice's instance name. A NaN iterate compares false, so
# the last lines before a stop name the instances and the iterate that led
# to it. Use it in a scratch copy of a run folder, with a .spiceinit whose
# psp103.osdi line points here:
#
#   sh tools/psp103_diag.sh
#   SPICE_USERINIT_DIR=<folder with that .spiceinit> ngspice -b run.sp
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/verilog-a/psp103
out=$root/build/psp103_diag
limit=${DIAG_LIMIT:-10.0}

rm -rf "$out/src"
mkdir -p "$out/src"
cp "$kit"/*.va "$kit"/*.include "$out/src/"

# report after the voltage affectations
awk -v limit="$limit" '
    { print }
    /Voltages NOT subject to S\/D-interchange/ && !done {
        print "            if (abs(Vjun_s) > " limit " || abs(Vjun_d) > " limit " || abs(Vgs) > " limit " || abs(Vds) > " limit ") begin"
        print "                $strobe(\"psp103diag t=%.12e D=%g G=%g S=%g B=%g DI=%g SI=%g BD=%g BS=%g BP=%g\","
        print "                        $abstime, V(D), V(G), V(S), V(B), V(DI), V(SI), V(BD), V(BS), V(BP));"
        print "            end"
        done = 1
    }
    END { if (!done) exit 1 }
' "$kit/PSP103_module.include" > "$out/src/PSP103_module.include"

cd "$out/src"
openvaf -D__NGSPICE__ -o "$out/psp103.osdi" psp103.va
echo "built $out/psp103.osdi"
