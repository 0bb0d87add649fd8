// Read-port slice: eight words of four bits in two banks, as a cell netlist
//
// Each bank selects one of its four words with a tree of camux_mux2_1, and the
// two banks drive the shared bit lines through camux_ebufn_2. The bank enables
// come in one-hot and active low, so the drivers take turns on each bit line.
module readport (d, addr, oe_b, q);
    input [31:0] d;     // word w on d[4w+3:4w]
    input [1:0] addr;   // word within the bank
    input [1:0] oe_b;   // bank enables, active low
    output [3:0] q;

    wire addr0_b;
    wire [3:0] bitline, bitline_b;
    wire [3:0] bank0_low, bank0_high, bank0;
    wire [3:0] bank1_low, bank1_high, bank1;

    // The first level takes addr[0] inverted, so its inputs are swapped.
    camux_inv_1 u_addr0 (.A(addr[0]), .Y(addr0_b));

    // bank 0: words 0 to 3
    camux_mux2_1 u_bank0_low_0 (.A0(d[4]), .A1(d[0]), .S(addr0_b), .X(bank0_low[0]));
    camux_mux2_1 u_bank0_high_0 (.A0(d[12]), .A1(d[8]), .S(addr0_b), .X(bank0_high[0]));
    camux_mux2_1 u_bank0_0 (.A0(bank0_low[0]), .A1(bank0_high[0]), .S(addr[1]), .X(bank0[0]));
    camux_ebufn_2 u_drive0_0 (.A(bank0[0]), .TE_B(oe_b[0]), .Z(bitline[0]));
    camux_mux2_1 u_bank0_low_1 (.A0(d[5]), .A1(d[1]), .S(addr0_b), .X(bank0_low[1]));
    camux_mux2_1 u_bank0_high_1 (.A0(d[13]), .A1(d[9]), .S(addr0_b), .X(bank0_high[1]));
    camux_mux2_1 u_bank0_1 (.A0(bank0_low[1]), .A1(bank0_high[1]), .S(addr[1]), .X(bank0[1]));
    camux_ebufn_2 u_drive0_1 (.A(bank0[1]), .TE_B(oe_b[0]), .Z(bitline[1]));
    camux_mux2_1 u_bank0_low_2 (.A0(d[6]), .A1(d[2]), .S(addr0_b), .X(bank0_low[2]));
    camux_mux2_1 u_bank0_high_2 (.A0(d[14]), .A1(d[10]), .S(addr0_b), .X(bank0_high[2]));
    camux_mux2_1 u_bank0_2 (.A0(bank0_low[2]), .A1(bank0_high[2]), .S(addr[1]), .X(bank0[2]));
    camux_ebufn_2 u_drive0_2 (.A(bank0[2]), .TE_B(oe_b[0]), .Z(bitline[2]));
    camux_mux2_1 u_bank0_low_3 (.A0(d[7]), .A1(d[3]), .S(addr0_b), .X(bank0_low[3]));
    camux_mux2_1 u_bank0_high_3 (.A0(d[15]), .A1(d[11]), .S(addr0_b), .X(bank0_high[3]));
    camux_mux2_1 u_bank0_3 (.A0(bank0_low[3]), .A1(bank0_high[3]), .S(addr[1]), .X(bank0[3]));
    camux_ebufn_2 u_drive0_3 (.A(bank0[3]), .TE_B(oe_b[0]), .Z(bitline[3]));

    // bank 1: words 4 to 7
    camux_mux2_1 u_bank1_low_0 (.A0(d[20]), .A1(d[16]), .S(addr0_b), .X(bank1_low[0]));
    camux_mux2_1 u_bank1_high_0 (.A0(d[28]), .A1(d[24]), .S(addr0_b), .X(bank1_high[0]));
    camux_mux2_1 u_bank1_0 (.A0(bank1_low[0]), .A1(bank1_high[0]), .S(addr[1]), .X(bank1[0]));
    camux_ebufn_2 u_drive1_0 (.A(bank1[0]), .TE_B(oe_b[1]), .Z(bitline[0]));
    camux_mux2_1 u_bank1_low_1 (.A0(d[21]), .A1(d[17]), .S(addr0_b), .X(bank1_low[1]));
    camux_mux2_1 u_bank1_high_1 (.A0(d[29]), .A1(d[25]), .S(addr0_b), .X(bank1_high[1]));
    camux_mux2_1 u_bank1_1 (.A0(bank1_low[1]), .A1(bank1_high[1]), .S(addr[1]), .X(bank1[1]));
    camux_ebufn_2 u_drive1_1 (.A(bank1[1]), .TE_B(oe_b[1]), .Z(bitline[1]));
    camux_mux2_1 u_bank1_low_2 (.A0(d[22]), .A1(d[18]), .S(addr0_b), .X(bank1_low[2]));
    camux_mux2_1 u_bank1_high_2 (.A0(d[30]), .A1(d[26]), .S(addr0_b), .X(bank1_high[2]));
    camux_mux2_1 u_bank1_2 (.A0(bank1_low[2]), .A1(bank1_high[2]), .S(addr[1]), .X(bank1[2]));
    camux_ebufn_2 u_drive1_2 (.A(bank1[2]), .TE_B(oe_b[1]), .Z(bitline[2]));
    camux_mux2_1 u_bank1_low_3 (.A0(d[23]), .A1(d[19]), .S(addr0_b), .X(bank1_low[3]));
    camux_mux2_1 u_bank1_high_3 (.A0(d[31]), .A1(d[27]), .S(addr0_b), .X(bank1_high[3]));
    camux_mux2_1 u_bank1_3 (.A0(bank1_low[3]), .A1(bank1_high[3]), .S(addr[1]), .X(bank1[3]));
    camux_ebufn_2 u_drive1_3 (.A(bank1[3]), .TE_B(oe_b[1]), .Z(bitline[3]));

    // output drivers
    camux_inv_1 u_sense_0 (.A(bitline[0]), .Y(bitline_b[0]));
    camux_inv_1 u_out_0 (.A(bitline_b[0]), .Y(q[0]));
    camux_inv_1 u_sense_1 (.A(bitline[1]), .Y(bitline_b[1]));
    camux_inv_1 u_out_1 (.A(bitline_b[1]), .Y(q[1]));
    camux_inv_1 u_sense_2 (.A(bitline[2]), .Y(bitline_b[2]));
    camux_inv_1 u_out_2 (.A(bitline_b[2]), .Y(q[2]));
    camux_inv_1 u_sense_3 (.A(bitline[3]), .Y(bitline_b[3]));
    camux_inv_1 u_out_3 (.A(bitline_b[3]), .Y(q[3]));
endmodule
