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
    // takes the byte registered on the bit_clk edge before it and the one
    // before that. The byte input is a register.
    logic [7:0] byte_before;
    logic       valid_before;

    always @(posedge bit_clk or posedge clear)
        if (clear) begin
            byte_before  <= '0;
            valid_before <= 1'b0;
        end else begin
            byte_before  <= byte_data;
            valid_before <= byte_valid;
        end

    always @(posedge word_clk or posedge clear)
        if (clear) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word       <= {byte_data, byte_before};
            word_valid <= byte_valid && valid_before;
        end

endmodule
