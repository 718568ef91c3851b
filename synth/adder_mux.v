// ============================================================================
// adder_mux.v : 4-bit sum or bitwise xor, chosen by sel
// ============================================================================
module adder_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sel,
    output wire [3:0] y,
    output wire       cout
);

    wire [4:0] sum = a + b;

    assign y    = sel ? sum[3:0] : a ^ b;
    assign cout = sel & sum[4];

endmodule
