// One receive lane with its checker and code registers.
module becil_lane (
    input  logic        bit_clk,
    input  logic        word_clk,
    input  logic        rst_n,              // word_clk domain, released

    // ANALOG PORTS
    input  logic        rx_clk250,
    input  logic [7:0]  rx_d,
    output logic [5:0]  trim0, trim1, trim2, trim3,
    output logic [7:0]  clk_trim0, clk_trim1, clk_trim2, clk_trim3,
    output logic        cal_en,
    output logic [1:0]  phase_sel,
    output logic [6:0]  detune,
    output logic [1:0]  coarse,
    output logic        inj_en,

    // DATA
    output logic [15:0] rx_word,
    output logic        rx_word_valid,

    // CODE WRITES, from the sequencer or the register port
    input  logic        flush,
    input  logic        select,
    input  logic        write_phase,
    input  logic [1:0]  phase_value,
    input  logic [6:0]  detune_value,
    input  logic [1:0]  coarse_value,
    input  logic        inj_en_value,
    input  logic        write_cal,
    input  logic        cal_value,
    input  logic [3:0]  write_trim,
    input  logic [11:0] trim_pair,          // slicers 1 and 3 high, 0 and 2 low
    input  logic [3:0]  write_clk_trim,
    input  logic [15:0] clk_trim_pair,
    input  logic        write_status,
    input  logic [1:0]  status_value,
    input  logic [5:0]  flags_set,
    input  logic        flags_clear,
    output logic        fifo_slip,
    output logic [3:0]  ring_count,         // rx_clk250 edges modulo 16, on bit_clk
    output logic        idle,               // 64 clean PRBS7 words in a row

    // REGISTER READ
    input  logic        clear_errors,
    input  logic [2:0]  reg_index,
    output logic [15:0] reg_rdata
);

    // RECEIVE PATH
    logic [7:0] fifo_data;
    logic       fifo_valid, fifo_clear;

    becil_fifo fifo (
        .wr_clk(rx_clk250), .rd_clk(bit_clk), .rst_n(rst_n), .flush(flush),
        .wr_data(rx_d), .rd_data(fifo_data), .rd_valid(fifo_valid), .rd_clear(fifo_clear),
        .slip(fifo_slip), .wr_seen(ring_count)
    );

    becil_rx_gear rx_gear (
        .bit_clk(bit_clk), .word_clk(word_clk), .clear(fifo_clear),
        .byte_data(fifo_data), .byte_valid(fifo_valid),
        .word(rx_word), .word_valid(rx_word_valid)
    );

    // CHECKER
    logic        checked;
    logic [15:0] error_stream;
    logic [6:0]  clean_words;
    logic [7:0]  error_words;

    becil_prbs_chk prbs_checker (
        .clk(word_clk), .clear(fifo_clear), .word(rx_word), .word_valid(rx_word_valid),
        .checked(checked), .error_stream(error_stream), .error_slicer()
    );

    always @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            clean_words <= '0;
            error_words <= '0;
        end else begin
            if (!checked || error_stream != 0)              clean_words <= '0;
            else if (!clean_words[6])                       clean_words <= clean_words + 7'd1;
            if (clear_errors)                                error_words <= '0;
            else if (checked && error_stream != 0 && error_words != 8'hff)
                error_words <= error_words + 8'd1;
        end

    assign idle = clean_words[6];

    // CODE AND STATUS REGISTERS
    // The codes load through clock gates, one for each field that the
    // write bus sets, because a load enable costs a multiplexer a bit.
    logic [1:0] status;
    logic [5:0] flags;
    logic [3:0][5:0] trim;
    logic [3:0][7:0] clk_trim;
    logic phase_clk;

    becil_clock_gate phase_gate (.clk(word_clk), .enable(select && write_phase), .gated_clk(phase_clk));

    always @(posedge phase_clk or negedge rst_n)
        if (!rst_n) begin
            phase_sel <= 2'd0;
            detune    <= 7'd64;
            coarse    <= 2'd1;
            inj_en    <= 1'b1;
        end else begin
            phase_sel <= phase_value;
            detune    <= detune_value;
            coarse    <= coarse_value;
            inj_en    <= inj_en_value;
        end

    for (genvar k = 0; k < 4; k++) begin : slicer
        logic trim_clk, clk_trim_clk;

        becil_clock_gate trim_gate (.clk(word_clk), .enable(select && write_trim[k]), .gated_clk(trim_clk));
        becil_clock_gate clk_trim_gate (.clk(word_clk), .enable(select && write_clk_trim[k]), .gated_clk(clk_trim_clk));

        // slicers 1 and 3 take the high half of each pair
        always @(posedge trim_clk or negedge rst_n)
            if (!rst_n) trim[k] <= 6'd32;
            else        trim[k] <= k % 2 ? trim_pair[11:6] : trim_pair[5:0];

        always @(posedge clk_trim_clk or negedge rst_n)
            if (!rst_n) clk_trim[k] <= 8'd128;
            else        clk_trim[k] <= k % 2 ? clk_trim_pair[15:8] : clk_trim_pair[7:0];
    end

    assign {trim3, trim2, trim1, trim0} = trim;
    assign {clk_trim3, clk_trim2, clk_trim1, clk_trim0} = clk_trim;

    always @(posedge word_clk or negedge rst_n)
        if (!rst_n) begin
            cal_en <= 1'b0;
            status <= '0;
            flags  <= '0;
        end else if (select) begin
            if (write_cal)    cal_en <= cal_value;
            if (write_status) status <= status_value;
            flags <= (flags_clear ? 6'd0 : flags) | flags_set;
        end

    always @* begin
        case (reg_index)
            3'd0:    reg_rdata = {6'd0, fifo_slip, idle, flags, status};
            3'd1:    reg_rdata = {4'd0, coarse, cal_en, detune, phase_sel};
            3'd2:    reg_rdata = {2'd0, trim1, 2'd0, trim0};
            3'd3:    reg_rdata = {2'd0, trim3, 2'd0, trim2};
            3'd4:    reg_rdata = {clk_trim1, clk_trim0};
            3'd5:    reg_rdata = {clk_trim3, clk_trim2};
            3'd6:    reg_rdata = {8'd0, error_words};
            default: reg_rdata = '0;
        endcase
    end

endmodule
