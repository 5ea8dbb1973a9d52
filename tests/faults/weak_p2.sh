#!/bin/sh
# Deliberate test bug: narrows P2 of the extracted ecrl_buf_1 to 0.25 um, too weak to lift Y to
# 0.9 of the peak by the end of the hold at the slow corner with 40 fF and a 1.5 ns segment.
# The chain rows still pass such a cell, so the characteriser's level check must refuse it.
set -e
make extracted
netlist=build/extracted/ecrl_buf_1.spice
awk '$6 == "sg13_lv_pmos" && $3 == "Y_N" { sub(/ w=[^ ]+/, " w=0.25u"); changed = 1 } { print } END { exit !changed }' \
    "$netlist" > "$netlist.weak"
mv "$netlist.weak" "$netlist"
