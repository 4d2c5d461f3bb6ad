# comparator clock gate
# The tree builder hangs the gate that makes cmp_clk two buffers below the
# clock root, apart from the register tree, so cmp_clk left the macro before the
# clock reached the registers that launch the switch drives (0.65 against
# 0.76 ns at the slow corner). The gate is moved onto the nearest leaf of the
# register tree that has room for one more load, and the branch it leaves is
# removed.

proc driver_of { net } {
  foreach iterm [$net getITerms] {
    if { [$iterm isOutputSignal] } {
      return $iterm
    }
  }
  error "net [$net getName] has no driver"
}

proc loads_of { net } {
  set loads {}
  foreach iterm [$net getITerms] {
    if { [$iterm isInputSignal] } {
      lappend loads $iterm
    }
  }
  return $loads
}

proc distance { inst_a inst_b } {
  lassign [$inst_a getLocation] xa ya
  lassign [$inst_b getLocation] xb yb
  return [expr { abs($xa - $xb) + abs($ya - $yb) }]
}

set block [ord::get_db_block]

# gate behind the port buffer
set port_buffer [[driver_of [[$block findBTerm cmp_clk] getNet]] getInst]
set gate [[driver_of [[$port_buffer getFirstInput] getNet]] getInst]
set gate_clock {}
foreach iterm [$gate getITerms] {
  if { [$iterm isInputSignal] && [[$iterm getNet] getSigType] == "CLOCK" } {
    set gate_clock $iterm
  }
}
if { $gate_clock == {} } {
  error "no clock input on the comparator clock gate [$gate getName]"
}

# nearest leaf below the fanout limit
set leaf {}
set best 0
foreach net [$block getNets] {
  set driver [$net getFirstOutput]
  if { $driver == "NULL" || ![string match clkbuf_leaf_* [[$driver getInst] getName]] } {
    continue
  }
  if { [llength [loads_of $net]] >= 8 } {
    continue
  }
  set length [distance [$driver getInst] $gate]
  if { $leaf == {} || $length < $best } {
    set leaf $net
    set best $length
  }
}
if { $leaf == {} } {
  error "no leaf of the register tree has room for the comparator clock gate"
}

set branch [$gate_clock getNet]
$gate_clock disconnect
$gate_clock connect $leaf
puts "comparator clock gate [$gate getName] moved from [$branch getName] to [$leaf getName]"

# unloaded branch
while { [llength [loads_of $branch]] == 0 } {
  set buffer [[driver_of $branch] getInst]
  set upstream [[$buffer getFirstInput] getNet]
  puts "removed [$buffer getName]"
  odb::dbInst_destroy $buffer
  odb::dbNet_destroy $branch
  set branch $upstream
}

# repair on the built tree
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
