read_db $::env(TABLE_RESULTS)/6_final.odb

# DRC OF THE FINAL LAYOUT
# The detailed router's checker runs on the final database, so the filler
# cells placed after routing are checked too.
drt::check_drc -output_file $::env(TABLE_DRC_REPORT)

# ANTENNAS
puts "antenna_violations = [check_antennas]"

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
