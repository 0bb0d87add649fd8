// Made by: tclsh char/verilog.tcl -lib build/lib/camux_tt_1p20V_25C.lib -out build/verilog
`timescale 1ns / 1ps

module camux_inv_1 (A, Y);
    input A;
    output Y;

    assign Y = ~A;

    // the slowest cell_rise and cell_fall of each pin's arcs in camux_tt_1p20V_25C at input slew 0.04 ns (index_1 entry 2), load 0.01 pF (index_2 entry 3)
    specify
        (A => Y) = (0.0535362, 0.0475096);
    endspecify
endmodule
