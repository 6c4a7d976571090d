// Self-seeding PRBS7 checker for sixteen-bit words.
module becil_prbs_chk (
    input  logic        clk,
    input  logic        clear,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic        checked,        // word and its two predecessors valid
    output logic [15:0] error_stream,   // against the whole serial stream, bit 0 also for a zero word
    output logic [15:0] error_slicer    // against the slicer's own bits
);

    // Every fourth bit of PRBS7 is PRBS7 again, so each slicer's bits obey
    // the same recurrence spaced by four, and its errors stay in its own
    // bit positions. That check cannot see a whole word misplaced, and the
    // stream check can.
    logic [15:0] previous, earlier;
    logic        previous_valid, earlier_valid;
    logic [47:0] bits;

    assign bits = {word, previous, earlier};

    always @(posedge clk or posedge clear)
        if (clear) begin
            previous       <= '0;
            earlier        <= '0;
            previous_valid <= 1'b0;
            earlier_valid  <= 1'b0;
        end else begin
            previous       <= word;
            earlier        <= previous;
            previous_valid <= word_valid;
            earlier_valid  <= previous_valid;
        end

    assign checked = word_valid && previous_valid && earlier_valid;

    // An all-zero word also counts as an error, because the XOR of zero
    // words is zero. An all-ones word already fails the recurrence.
    assign error_stream = (bits[47:32] ^ bits[41:26] ^ bits[40:25]) | {15'd0, word == 16'h0000};
    assign error_slicer = bits[47:32] ^ bits[23:8] ^ bits[19:4];

endmodule
