// lfsr_crc_rtl: behavioural reference of the block, against which the routed netlist is
// simulated. The state is a plain register (no scan: a test bench loads it directly);
// vote[k] is the majority of lfsr[k], crc[k], cnt[k]; agree_n[k] is an inverting C-element of
// dout[k] and its duplicate q[64 + k]: !dout[k] while the two agree, held while they differ;
// lq[0] is a latch of q[52] and lq[1] of q[55], transparent while clk is high (two-port latches,
// one through each port: the other port's clock is tied low).
`default_nettype none
module lfsr_crc_rtl (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    input  wire        din,
    output wire [15:0] dout,
    output wire [3:0]  vote,
    output reg  [1:0]  agree_n,
    output reg  [1:0]  lq
);
    reg  [65:0] q;
    wire [65:0] d;
    lfsr_crc_logic u_logic (.q(q), .rst(rst), .en(en), .din(din), .d(d), .dout(dout));
    always @(posedge clk) q <= d;

    genvar k;
    generate
        for (k = 0; k < 4; k = k + 1) begin : g_vote
            wire a = q[k], b = q[16 + k], c = q[32 + k];
            assign vote[k] = (a & b) | (a & c) | (b & c);
        end
        for (k = 0; k < 2; k = k + 1) begin : g_agree
            initial agree_n[k] = 1'bx;
            always @(q[48 + k] or q[64 + k])
                if (q[48 + k] === q[64 + k] && q[48 + k] !== 1'bx)
                    agree_n[k] = ~q[48 + k];
        end
    endgenerate
    initial lq = 2'bxx;
    always @(clk or q[52]) if (clk) lq[0] = q[52];
    always @(clk or q[55]) if (clk) lq[1] = q[55];
endmodule
`default_nettype wire
