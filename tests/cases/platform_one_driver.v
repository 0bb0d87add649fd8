// Case of tests/platform.test: a bit line with one three-state driver and a
// keeper, whose inverter eliminate_dead_logic takes as the line's only driver
module one_driver (a, oe_b, q);
    input a, oe_b;
    output q;
    wire bitline, bitline_b;

    camux_inv_1 u_keep_back (.A(bitline_b), .Y(bitline));
    camux_inv_1 u_keep (.A(bitline), .Y(bitline_b));
    camux_ebufn_2 u_drive (.A(a), .TE_B(oe_b), .Z(bitline));
    camux_inv_1 u_out (.A(bitline), .Y(q));
endmodule
