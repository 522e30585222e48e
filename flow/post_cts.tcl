# FORWARDED CLOCK
# The tree builder leaves the clk_ctrl port on the divider's own net, about 0.9 ns ahead of the registers at
# the slow corner, which the register port then has to make up in hold buffers. The port is moved to the
# nearest leaf buffer of clk_ctrl that has room for one more load, so it forwards the clock its registers see.
set block [ord::get_db_block]
set port [$block findBTerm clk_ctrl]
set port_box [$port getBBox]
set port_x [expr {([$port_box xMin] + [$port_box xMax]) / 2}]
set port_y [expr {([$port_box yMin] + [$port_box yMax]) / 2}]
set leaf_net ""
foreach inst [$block getInsts] {
  if {![string match clkbuf_leaf_*_clk_ctrl [$inst getName]]} continue
  set net [[$inst findITerm X] getNet]
  # The driver is one of the net's pins, so seven loads or fewer leave room under the fanout limit of 8.
  if {[llength [$net getITerms]] > 8} continue
  lassign [$inst getLocation] x y
  set distance [expr {abs($x - $port_x) + abs($y - $port_y)}]
  if {$leaf_net eq "" || $distance < $best_distance} {
    set leaf_net $net
    set best_distance $distance
  }
}
if {$leaf_net eq ""} {
  utl::error FLW 900 "no leaf buffer of clk_ctrl has room for the clk_ctrl port"
}
$port disconnect
$port connect $leaf_net
puts "clk_ctrl port moved to [$leaf_net getName], [expr {$best_distance / double([$block getDbUnitsPerMicron])}] um away"

# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(TATREC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
