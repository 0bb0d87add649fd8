// Made by: tclsh char/verilog.tcl -lib build/lib/camux_tt_1p20V_25C.lib -out build/verilog
`timescale 1ns / 1ps

module camux_fill_1;
endmodule
