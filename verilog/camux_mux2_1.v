// Made by: tclsh char/verilog.tcl -lib build/lib/camux_tt_1p20V_25C.lib -out build/verilog
`timescale 1ns / 1ps

module camux_mux2_1 (A0, A1, S, X);
    input A0;
    input A1;
    input S;
    output X;

    assign X = (A0 & ~S) | (A1 & S);

    // the slowest cell_rise and cell_fall of each pin's arcs in camux_tt_1p20V_25C at input slew 0.04 ns (index_1 entry 2), load 0.01 pF (index_2 entry 3)
    specify
        (A0 => X) = (0.108421, 0.132329);
        (A1 => X) = (0.105151, 0.128474);
        (S => X) = (0.156666, 0.176968);
    endspecify
endmodule
