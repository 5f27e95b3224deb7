#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: rtl/gain_table_synth.sh CONTENTS_FILE NETLIST, from the project's root" >&2
  exit 2
fi
contents=$1
netlist=$2
stem=${netlist%.v}
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

for file in rtl/gain_table.sv "$contents" "$liberty"; do
  [ -f "$file" ] || { echo "gain_table_synth: $file not found" >&2; exit 1; }
done
mkdir -p "$(dirname "$netlist")"

# MAPPING AT TYPICAL
# The Liberty file is read first so that the kit's cells have pin directions
# when check -assert looks for undriven nets.
yosys -q -l "$stem.log" -p "read_liberty -lib $liberty; read_slang -G RESET_FILE=\"$contents\" rtl/gain_table.sv; \
  synth -top gain_table -flatten; dfflibmap -liberty $liberty; abc -liberty $liberty; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; check -assert; \
  tee -q -o ${stem}_cells.txt stat -liberty $liberty; write_verilog -noattr $netlist" ||
  { echo "gain_table_synth: yosys failed on $contents, see $stem.log" >&2; exit 1; }

# KIT CELLS ONLY
if grep -n '\$' "$netlist" >&2; then
  echo "gain_table_synth: $netlist holds cells that are not the kit's" >&2
  exit 1
fi
grep -E '^ +[0-9]+ .* cells$' "${stem}_cells.txt"
