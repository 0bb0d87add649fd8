# Clock tree synthesis without a clock buffer

# clock_tree_synthesis stops on a library with no clock buffer, and the camux
# library has none until camux_buf_2 is drawn. A design whose clocks are all
# virtual has no tree to build, so the command is replaced by a note there. A
# design with a clock on a port or pin stops with the reason.
foreach clock [all_clocks] {
    if {[llength [get_property $clock sources]] > 0} {
        error "no_clock_tree: clock [get_name $clock] needs a tree, and the camux library has no clock buffer yet"
    }
}
rename clock_tree_synthesis {}
proc clock_tree_synthesis {args} {
    puts "no_clock_tree: clock_tree_synthesis skipped, every clock is virtual"
}
