#!/usr/bin/env bash
# Sequencer synthesis to SG13G2 cells
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_spice=$cells/spice/sg13g2_stdcell.spice
out=$root/build/rtl
mkdir -p "$out"

# Declare kit cells with their SPICE pin order
echo "synth: reading pin order from $(basename "$cell_spice")"
awk 'toupper($1) == ".SUBCKT" {
       printf "module %s(", $2
       for (i = 3; i <= NF; i++) printf "%s%s", $i, (i < NF ? ", " : "")
       print ");"
       for (i = 3; i <= NF; i++) printf "  inout %s;\n", $i
       print "endmodule"
     }' "$cell_spice" > "$out/sg13g2_pin_order.v"

# Map the RTL
# The pin gate keeps its own hierarchy through mapping so that clkn stays one
# NOR gate, and is flattened afterwards.
echo "synth: mapping rtl/sisbam_sequencer.sv"
yosys -q -l "$out/sisbam_sequencer.synth.log" -p "
  read_slang --best-effort-hierarchy $root/rtl/sisbam_sequencer.sv
  hierarchy -check -top sisbam_sequencer
  synth -top sisbam_sequencer
  dfflibmap -liberty $liberty
  opt_merge
  opt_clean
  abc -liberty $liberty
  setattr -mod -unset keep_hierarchy
  flatten
  opt_clean -purge
  read_liberty -lib $liberty
  check -assert
  tee -o $out/sisbam_sequencer.stat.txt stat -liberty $liberty
  write_verilog -noattr $out/sisbam_sequencer.v
  read_verilog -lib -overwrite $out/sg13g2_pin_order.v
  setattr -mod -unset top
  write_spice -pos VDD -neg VSS $out/sisbam_sequencer.raw.spice
"

# Tie supply pins and add them to the subcircuit
# Yosys leaves the VDD and VSS pins of each cell unconnected (_NC), and they
# are the last two pins of every kit cell, so they are replaced in place.
# Numbered nets get a prefix because a net named 0 would be ground.
echo "synth: writing supply pins"
awk '
  toupper($1) == ".SUBCKT" { print $0 " VDD VSS"; found = 1; next }
  /^X/ {
    if ($(NF - 2) !~ /^_NC/ || $(NF - 1) !~ /^_NC/) {
      print "supply pins not found: " $0 > "/dev/stderr"; failed = 1
    }
    $(NF - 2) = "VDD"; $(NF - 1) = "VSS"
    for (i = 2; i < NF; i++) if ($i ~ /^[0-9]+$/) $i = "net" $i
    gsub(/\./, "_")
    print; next
  }
  { print }
  END {
    if (!found) print "no .SUBCKT line" > "/dev/stderr"
    exit failed || !found
  }
' "$out/sisbam_sequencer.raw.spice" > "$out/sisbam_sequencer.spice"
rm "$out/sisbam_sequencer.raw.spice"

# Report the cells
flops=$(grep -c ' sg13g2_df' "$out/sisbam_sequencer.spice" || true)
total=$(grep -c '^X' "$out/sisbam_sequencer.spice")
echo "synth: $total cells, $flops flip-flops"
echo "synth: wrote build/rtl/sisbam_sequencer.v and build/rtl/sisbam_sequencer.spice"
