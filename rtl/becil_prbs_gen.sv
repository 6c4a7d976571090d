// PRBS7 generator, sixteen bits a word, earliest bit in bit 0.
module becil_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    // x^7 + x^6 + 1, so every bit is the XOR of the bits six and seven before
    logic [6:0]  state;
    logic [22:0] stream;

    function automatic logic [22:0] extend(input logic [6:0] seed);
        logic [22:0] bits;
        bits[6:0] = seed;
        for (int i = 0; i < 16; i++) bits[7 + i] = bits[i + 1] ^ bits[i];
        return bits;
    endfunction

    assign stream = extend(state);

    assign word = stream[22:7];

    always @(posedge clk or negedge rst_n)
        if (!rst_n) state <= 7'h7f;
        else        state <= stream[22:16];

endmodule
