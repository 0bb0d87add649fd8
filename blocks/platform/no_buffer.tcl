# Placement repair without a buffer cell

# repair_design stops on a library with no buffer, and the camux library has
# none until camux_buf_2 is drawn, so the step is replaced by a note.
proc repair_design_helper {} {
    puts "no_buffer: repair_design skipped, the camux library has no buffer cell yet"
}
