# ------------------------------------------------------------------------------
# clock_root.tcl
# Root buffer of clk_500 after synthesis
# ------------------------------------------------------------------------------

# Every asap7 register has an inverting output, so the divider drives clk_500
# through an inverter, and the tree step clones a clock inverter next to each
# of its registers. clk_500 is therefore defined on a buffer after that
# inverter, and only register clock pins move to it. The counter that shares
# the divider's register and the port stay on the inverter.
set inverter   [divider_inverter]
set clock_net  [get_nets -of_objects $inverter]
set clock_pins [get_pins -of_objects $clock_net -filter "is_register_clock == 1"]
if {![llength $clock_pins]} {
  error "clock_root.tcl: no register clock pin on [get_full_name $clock_net]"
}

insert_buffer -buffer_cell BUFx12f_ASAP7_75t_R -net $clock_net -load_pins $clock_pins \
  -buffer_name clk_500_root -net_name clk_500_tree

# insert_buffer numbers the names it is given. The tree builder skips a net
# whose driver is a buffer a tool inserted, taking the tree as built, so the
# root is marked as a netlist cell.
set root [sta::sta_to_db_inst [get_cells -of_objects [get_pins -of_objects \
  [get_nets -of_objects [lindex $clock_pins 0]] -filter "direction == output"]]]
$root rename clk_500_root
$root setSourceType NETLIST
[sta::sta_to_db_net [get_nets -of_objects [lindex $clock_pins 0]]] rename clk_500_tree
set_dont_touch [get_cells clk_500_root]

# the clock moves from the inverter to the new buffer
source $::env(RX_LOGIC_SDC)
