// Made by: tclsh char/verilog.tcl -lib build/lib/camux_tt_1p20V_25C.lib -out build/verilog
`timescale 1ns / 1ps

module camux_ebufn_2 (A, TE_B, Z);
    input A;
    input TE_B;
    output Z;

    assign Z = TE_B ? 1'bz : A;

    // the slowest cell_rise and cell_fall of each pin's arcs in camux_tt_1p20V_25C at input slew 0.04 ns (index_1 entry 2), load 0.02 pF (index_2 entry 3)
    // three-state paths list 01, 10, 0z, z1, 1z and z0
    specify
        (A => Z) = (0.126811, 0.116656);
        (TE_B => Z) = (0.0952504, 0.1136, 0.0551936, 0.0952504, 0.029715, 0.1136);
    endspecify
endmodule
