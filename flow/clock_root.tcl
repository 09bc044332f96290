# ============================================================================
# clock_root.tcl
# Post-CTS step of the OpenROAD flow: one clock buffer in place of the tree
# ============================================================================

# The free clock drives five frame-counter flops and two integrated clock
# gates within a few tens of microns, at 2 MHz. The stock clock tree
# synthesis splits them into a register net and a clock-gate net and builds
# a tree of clkbuf_1 on each, seven or eight buffers for seven sinks, each
# switching on every clock edge (design notes, section 5). Its buffers are
# removed here and one clkbuf_2 drives every sink. The hold repair after
# global routing and the final timing see the propagated clock through it.

set tree {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[regexp {^(clkbuf_|delaybuf_)} [$inst getName]]} {
        lappend tree [$inst getName]
    }
}
if {[llength $tree] == 0} {
    error "clock_root: no clock tree buffers found"
}
puts "clock_root: removing [llength $tree] clock tree buffers: $tree"
remove_buffers [get_cells $tree]

set sinks [get_pins -of_objects [get_nets clk] -filter "direction == input"]
if {[llength $sinks] == 0} {
    error "clock_root: clk drives no sink after the tree was removed"
}

# The buffer sits at the mean position of the sinks it drives
set x 0.0
set y 0.0
foreach pin $sinks {
    set box [[sta::sta_to_db_inst [$pin instance]] getBBox]
    set x [expr {$x + ([$box xMin] + [$box xMax]) / 2.0}]
    set y [expr {$y + ([$box yMin] + [$box yMax]) / 2.0}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set x [expr {$x / [llength $sinks] / $units}]
set y [expr {$y / [llength $sinks] / $units}]

insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -net clk -location [list $x $y] \
    -buffer_name clock_root -net_name clk_root
puts "clock_root: clkbuf_2 at ($x, $y) um drives [llength $sinks] sinks"

estimate_parasitics -placement
detailed_placement
check_placement -verbose
