// Word to byte gear for the transmitter on the bit clock.
module becil_tx_gear (
    input  logic        bit_clk,
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [7:0]  tx_d
);

    logic       word_toggle, seen_toggle;
    logic [7:0] upper;

    always @(posedge word_clk or negedge rst_n)
        if (!rst_n) word_toggle <= 1'b0;
        else        word_toggle <= !word_toggle;

    // A new word is seen on the bit_clk edge after the word_clk edge that
    // loaded it, which is the middle of its word period.
    always @(posedge bit_clk or negedge rst_n)
        if (!rst_n) begin
            seen_toggle <= 1'b0;
            upper       <= '0;
            tx_d        <= '0;
        end else if (word_toggle != seen_toggle) begin
            seen_toggle <= word_toggle;
            tx_d        <= word[7:0];
            upper       <= word[15:8];
        end else begin
            tx_d <= upper;
        end

endmodule
