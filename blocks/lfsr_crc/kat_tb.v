// Known answers of the reference (RTL) alone: CRC-16/CCITT-FALSE of "123456789" is 16'h29B1,
// the LFSR returns to its seed after exactly 65535 steps (maximal length), the counter counts
// the enabled cycles, the output register is lfsr ^ crc ^ counter one cycle later.
`timescale 1ns / 1ps
`default_nettype none
module kat_tb;
    reg clk = 1'b0, rst = 1'b0, en = 1'b0, din = 1'b0;
    wire [15:0] dout;
    wire [3:0] vote;
    wire [1:0] agree_n, lq;
    lfsr_crc_rtl rtl (.clk(clk), .rst(rst), .en(en), .din(din), .dout(dout), .vote(vote), .agree_n(agree_n), .lq(lq));
    reg [8*9-1:0] msg = "123456789";
    integer i, errors = 0;
    reg [15:0] expect_out;
    task step; begin #5 clk = 1'b1; #5 clk = 1'b0; end endtask
    initial begin
        rst = 1'b1; step; rst = 1'b0;
        if (rtl.q[15:0] !== 16'hACE1 || rtl.q[31:16] !== 16'hFFFF || rtl.q[47:32] !== 16'h0) begin
            $display("KAT_FAIL reset state %h", rtl.q); errors = errors + 1;
        end
        en = 1'b1;
        for (i = 71; i >= 0; i = i - 1) begin din = msg[i]; step; end
        en = 1'b0; din = 1'b0;
        if (rtl.q[31:16] !== 16'h29B1) begin $display("KAT_FAIL crc %h (want 29b1)", rtl.q[31:16]); errors = errors + 1; end
        if (rtl.q[47:32] !== 16'd72) begin $display("KAT_FAIL counter %0d (want 72)", rtl.q[47:32]); errors = errors + 1; end
        expect_out = rtl.q[15:0] ^ rtl.q[31:16] ^ rtl.q[47:32];
        step;
        if (dout !== expect_out) begin $display("KAT_FAIL dout %h (want %h)", dout, expect_out); errors = errors + 1; end
        if (agree_n !== ~dout[1:0]) begin $display("KAT_FAIL agree_n %b (dout %b)", agree_n, dout[1:0]); errors = errors + 1; end
        if (vote !== ((rtl.q[3:0] & rtl.q[19:16]) | (rtl.q[3:0] & rtl.q[35:32]) | (rtl.q[19:16] & rtl.q[35:32]))) begin
            $display("KAT_FAIL vote %b", vote); errors = errors + 1;
        end
        if (lq !== {rtl.q[55], rtl.q[52]}) begin $display("KAT_FAIL lq %b (q[55] %b q[52] %b)", lq, rtl.q[55], rtl.q[52]); errors = errors + 1; end
        #2 rtl.q[52] = ~rtl.q[52]; rtl.q[55] = ~rtl.q[55]; #1;   // clock low: the latches hold
        if (lq !== {~rtl.q[55], ~rtl.q[52]}) begin $display("KAT_FAIL lq %b not held", lq); errors = errors + 1; end
        rst = 1'b1; step; rst = 1'b0; en = 1'b1;
        step;
        for (i = 1; i < 65535 && rtl.q[15:0] !== 16'hACE1; i = i + 1) step;
        if (i != 65535) begin $display("KAT_FAIL lfsr period %0d (want 65535)", i); errors = errors + 1; end
        $display("KAT_DONE errors=%0d", errors);
        $finish;
    end
endmodule
`default_nettype wire
