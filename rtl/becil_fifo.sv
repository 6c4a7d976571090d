// Eight-entry dual-clock FIFO from a lane's ring clock to the common bit clock.
module becil_fifo #(
    parameter int START = 2               // synchronised fill, a real fill of four or five
) (
    input  logic       wr_clk,
    input  logic       rd_clk,
    input  logic       rst_n,
    input  logic       flush,             // asynchronous assert, released on both clocks
    input  logic [7:0] wr_data,
    output logic [7:0] rd_data,
    output logic       rd_valid,
    output logic       rd_clear,          // read side held in reset
    output logic       slip,              // underflow or overflow, sticky until the next flush
    output logic [3:0] wr_seen            // write count as synchronised to rd_clk
);

    // RESET, read side first
    logic [1:0] rd_release;
    logic       rd_hold;
    assign rd_hold = !rst_n || flush;

    always @(posedge rd_clk or posedge rd_hold)
        if (rd_hold) rd_release <= 2'b00;
        else         rd_release <= {rd_release[0], 1'b1};

    assign rd_clear = !rd_release[1];

    // The write side leaves reset only after the read side has, so the
    // read always starts from an empty memory.
    logic [1:0] wr_release;
    always @(posedge wr_clk or posedge rd_clear)
        if (rd_clear) wr_release <= 2'b00;
        else          wr_release <= {wr_release[0], 1'b1};

    logic wr_run, wr_clear;
    assign wr_run   = wr_release[1];
    assign wr_clear = !wr_release[1];

    // WRITE SIDE
    // Each entry has a clock gate of its own in place of a load enable on
    // every bit.
    logic [7:0][7:0] memory;
    logic [7:0]      lap_tag;             // inverted write lap, so reset clears it
    logic [3:0]      wr_count;            // address, then lap
    logic [3:0]      wr_gray;

    for (genvar i = 0; i < 8; i++) begin : entry
        logic entry_clk;

        becil_clock_gate gate (.clk(wr_clk), .enable(wr_run && wr_count[2:0] == 3'(i)), .gated_clk(entry_clk));

        always @(posedge entry_clk)
            memory[i] <= wr_data;

        always @(posedge entry_clk or posedge wr_clear)
            if (wr_clear) lap_tag[i] <= 1'b0;
            else          lap_tag[i] <= !wr_count[3];
    end

    always @(posedge wr_clk or posedge wr_clear)
        if (wr_clear) begin
            wr_count <= '0;
            wr_gray  <= '0;
        end else begin
            wr_count <= wr_count + 4'd1;
            wr_gray  <= (wr_count + 4'd1) ^ ((wr_count + 4'd1) >> 1);
        end

    // READ SIDE
    logic [3:0] wr_gray_meta, wr_gray_sync;
    logic [3:0] rd_count;
    logic [3:0] fill;
    logic       reading;

    assign wr_seen = {wr_gray_sync[3], ^wr_gray_sync[3:2], ^wr_gray_sync[3:1], ^wr_gray_sync[3:0]};
    assign fill = wr_seen - rd_count;

    // Each entry carries the parity of the lap that wrote it, so a read of
    // an entry from the lap before (underflow) or after (overflow) shows.
    // Flags from the pointers would lag by the two or three entries of the
    // synchronisers, which is most of the margin of an eight-entry FIFO.
    logic tag_read;
    assign tag_read = lap_tag[rd_count[2:0]];

    always @(posedge rd_clk or posedge rd_clear)
        if (rd_clear) begin
            wr_gray_meta <= '0;
            wr_gray_sync <= '0;
            rd_count     <= '0;
            reading      <= 1'b0;
            rd_data      <= '0;
            rd_valid     <= 1'b0;
            slip         <= 1'b0;
        end else begin
            wr_gray_meta <= wr_gray;
            wr_gray_sync <= wr_gray_meta;
            if (!reading && fill >= 4'(START)) reading <= 1'b1;
            rd_valid <= reading;
            if (reading) begin
                rd_data  <= memory[rd_count[2:0]];
                rd_count <= rd_count + 4'd1;
                if (tag_read == rd_count[3]) slip <= 1'b1;
            end
        end

endmodule
