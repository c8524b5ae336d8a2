# signal nets of the routed logic that have no wire: openroad -exit flow/routed.tcl, with ODB in the environment
read_db $::env(ODB)
set nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  incr nets
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted [$net getName]"
  }
}
puts "routed nets [expr {$nets - $unrouted}] of $nets"
