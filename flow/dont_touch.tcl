# Named cells kept through the flow

# Read the named cell list
set list_file $::env(RESULTS_DIR)/1_named_cells.txt
set handle [open $list_file r]
set names {}
foreach line [split [read $handle] "\n"] {
  set line [string trim $line]
  if { $line ne "" } {
    lappend names [string range $line [expr { [string first "/" $line] + 1 }] end]
  }
}
close $handle
if { [llength $names] == 0 } {
  utl::error FLW 1 "no named cells in $list_file"
}

# Find the clock nets
# The clock buffer's output stays free of dont_touch, because the tree is built on it.
set clock_nets {}
foreach pin [all_registers -clock_pins] {
  lappend clock_nets [[sta::sta_to_db_pin $pin] getNet]
}

# Mark each cell and its output nets
# The database escapes the brackets of generate-loop names.
set block [ord::get_db_block]
set kept_nets 0
foreach name $names {
  set inst [$block findInst [string map {[ \\[ ] \\]} $name]]
  if { $inst eq "NULL" } {
    utl::error FLW 2 "named cell $name is not in the synthesised netlist"
  }
  $inst setDoNotTouch 1
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { [$iterm isOutputSignal] && $net ne "NULL" && [lsearch -exact $clock_nets $net] < 0 } {
      $net setDoNotTouch 1
      incr kept_nets
    }
  }
}
puts "dont_touch: [llength $names] named cells, $kept_nets of their output nets"
