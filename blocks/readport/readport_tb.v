// Gate-level testbench of the readport slice, on the routed netlist and the camux models
//
// Every word is read through each bank, with the enables changed break before
// make. After each read, every bit of the selected word is flipped and must
// reach q, and every bit of the other seven words is flipped and must not. A
// monitor flags any moment at which both drivers of a bit line are enabled.
`timescale 1ns / 1ps

module readport_tb;
    reg [31:0] d;
    reg [1:0] addr;
    reg [1:0] oe_b;
    wire [3:0] q;

    integer checks;
    integer errors;
    integer pattern;
    integer word;
    integer other;
    integer bit_index;
    integer seed;
    reg [31:0] patterns [0:3];

    readport dut (.d(d), .addr(addr), .oe_b(oe_b), .q(q));

    // both drivers of a bit line enabled
    task contention (input integer line, input te0, input te1);
        if (te0 !== 1'b1 && te1 !== 1'b1 && !(te0 === 1'bx && te1 === 1'bx)) begin
            errors = errors + 1;
            $display("readport_tb: error at %0t ps, both drivers of bitline[%0d] enabled (TE_B %b and %b)",
                     $time, line, te0, te1);
        end
    endtask

    always @(dut.u_drive0_0.TE_B or dut.u_drive1_0.TE_B)
        contention(0, dut.u_drive0_0.TE_B, dut.u_drive1_0.TE_B);
    always @(dut.u_drive0_1.TE_B or dut.u_drive1_1.TE_B)
        contention(1, dut.u_drive0_1.TE_B, dut.u_drive1_1.TE_B);
    always @(dut.u_drive0_2.TE_B or dut.u_drive1_2.TE_B)
        contention(2, dut.u_drive0_2.TE_B, dut.u_drive1_2.TE_B);
    always @(dut.u_drive0_3.TE_B or dut.u_drive1_3.TE_B)
        contention(3, dut.u_drive0_3.TE_B, dut.u_drive1_3.TE_B);

    task check_q (input [3:0] value, input [8*24-1:0] what);
        begin
            checks = checks + 1;
            if (q !== value) begin
                errors = errors + 1;
                $display("readport_tb: error at %0t ps, %0s: word %0d, q = %b, expected %b",
                         $time, what, word, q, value);
            end
        end
    endtask

    task select (input integer target);
        begin
            oe_b = 2'b11;
            #1;
            addr = target % 4;
            #1;
            oe_b = (target < 4) ? 2'b10 : 2'b01;
            #2;
        end
    endtask

    initial begin
        checks = 0;
        errors = 0;
        seed = 20261220;
        patterns[0] = 32'h0000_0000;
        patterns[1] = 32'hffff_ffff;
        patterns[2] = $random(seed);
        patterns[3] = $random(seed);
        d = 32'h0;
        addr = 2'b00;
        oe_b = 2'b11;
        #2;

        for (pattern = 0; pattern < 4; pattern = pattern + 1) begin
            for (word = 0; word < 8; word = word + 1) begin
                d = patterns[pattern];
                select(word);
                check_q(d[4*word +: 4], "read");

                for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
                    d[4*word + bit_index] = ~d[4*word + bit_index];
                    #2;
                    check_q(d[4*word +: 4], "selected bit flipped");
                end

                for (other = 0; other < 32; other = other + 1) begin
                    if (other / 4 != word) begin
                        d[other] = ~d[other];
                        #2;
                        check_q(d[4*word +: 4], "other bit flipped");
                    end
                end
            end
        end

        $display("readport_tb: checks=%0d errors=%0d", checks, errors);
        $finish;
    end
endmodule
