#!/usr/bin/env bash
# Development deck: vr_core on transistors but for an XSPICE ripple divide-by-16 in place of vr_div, around the Verilated logic, typical corner. Never a signoff row. It served
# while vr_div was being built, to swap the blocks in one at a time.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=$root/build/dev/loop_behdiv
rm -rf "$dir"; mkdir -p "$dir"
c=$PDK_ROOT/sky130A/libs.tech/combined
{
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom continuous/models_global \
           continuous/models_fet continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
           rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do echo ".include $c/$f.spice"; done
  echo ".temp 27"; echo ".param vdd=1.8"; echo ".option method=trap reltol=1e-4"
} > "$dir/header.spice"
cat "$root"/analog/vr_{bias,bbpd,prop,dac,ring,buf}.spice > "$dir/cells.spice"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$dir/.spiceinit"
LOOP_PRESET=${LOOP_PRESET:-} SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
  SPICE_USERINIT_DIR=$dir LOOP_CORE=behdiv python3 "$root/bench/loop.py"
