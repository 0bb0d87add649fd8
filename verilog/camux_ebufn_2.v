// Made by: tclsh char/verilog.tcl -lib build/lib/camux_tt_1p20V_25C.lib -out build/verilog
`timescale 1ns / 1ps

module camux_ebufn_2 (A, TE_B, Z);
    input A;
    input TE_B;
    output Z;

    assign Z = TE_B ? 1'bz : A;

    // the slowest cell_rise and cell_fall of each pin's arcs in camux_tt_1p20V_25C at input slew 0.04 ns (index_1 entry 2), load 0.02 pF (index_2 entry 3)
    // Z's index_2 adds its own capacitance, 0.00503139 pF in rise and 0.00474866 pF in fall
    // three-state paths list 01, 10, 0z, z1, 1z and z0
    specify
        (A => Z) = (0.126787, 0.116621);
        (TE_B => Z) = (0.0952599, 0.113597, 0.0551945, 0.0952599, 0.0297552, 0.113597);
    endspecify
endmodule
