# ORFS step hooks for ig13 (PRE_RESIZE_TCL and PRE_CTS_TCL). The library has no buffer and no
# clock buffer; these two steps ask for one before looking at the design.

# Resize: repair_design stops with RSZ-0022 when the library has no buffer. Its work
# (buffering for slew, capacitance, fanout) cannot be done without one, so the netlist stays as
# synthesised; the limits are judged on the routed block (itera_guard.flow, flow/spec.yaml).
proc repair_design_helper { } {
  puts "ig13: no buffer cell in the library; repair_design not run (limits judged after routing)"
}

# CTS: the block has only a virtual clock (no flip-flops yet), so there is no clock net.
# clock_tree_synthesis is skipped only then; with a real clock source it runs (and fails loudly).
if { [info commands ig13_clock_tree_synthesis] == "" } {
  rename clock_tree_synthesis ig13_clock_tree_synthesis
  proc clock_tree_synthesis { args } {
    foreach clk [all_clocks] {
      if { [llength [get_property $clk sources]] > 0 } {
        return [ig13_clock_tree_synthesis {*}$args]
      }
    }
    puts "ig13: only virtual clocks, no clock net; clock_tree_synthesis not run"
  }
}
