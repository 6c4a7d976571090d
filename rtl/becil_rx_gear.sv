// Byte to word gear from the bit clock to the word clock.
module becil_rx_gear (
    input  logic        bit_clk,
    input  logic        word_clk,
    input  logic        clear,
    input  logic [7:0]  byte_data,
    input  logic        byte_valid,
    output logic [15:0] word,
    output logic        word_valid
);

    // word_clk is bit_clk divided by two from the same root, so its edge
    // takes the two bytes of the bit_clk edges before it.
    logic [7:0] byte_last, byte_before;
    logic       valid_last, valid_before;

    always @(posedge bit_clk or posedge clear)
        if (clear) begin
            byte_last    <= '0;
            byte_before  <= '0;
            valid_last   <= 1'b0;
            valid_before <= 1'b0;
        end else begin
            byte_last    <= byte_data;
            byte_before  <= byte_last;
            valid_last   <= byte_valid;
            valid_before <= valid_last;
        end

    always @(posedge word_clk or posedge clear)
        if (clear) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word       <= {byte_last, byte_before};
            word_valid <= valid_last && valid_before;
        end

endmodule
