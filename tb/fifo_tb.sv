// Phase walk of rx_clk250 against bit_clk through one lane's FIFO.
`timescale 1ps/1ps
module fifo_tb;

    localparam int STEPS = 16;
    localparam real STEP_PS = 250.0;        // 16 steps make one 4 ns period

    int words_per_step = 10000;

    logic bit_clk = 0, word_clk = 0, rst_n = 0, rx_clk250 = 0;
    logic [7:0] rx_d = 0;
    always #2000 bit_clk = !bit_clk;
    initial begin
        #2000;
        forever begin
            word_clk = !word_clk;
            #4000;
        end
    end

    logic [15:0] rx_word, reg_rdata;
    logic        rx_word_valid, fifo_slip, idle;

    becil_lane dut (
        .bit_clk(bit_clk), .word_clk(word_clk), .rst_n(rst_n),
        .rx_clk250(rx_clk250), .rx_d(rx_d),
        .trim0(), .trim1(), .trim2(), .trim3(), .clk_trim0(), .clk_trim1(), .clk_trim2(), .clk_trim3(),
        .cal_en(), .phase_sel(), .detune(), .rx_word(rx_word), .rx_word_valid(rx_word_valid),
        .flush(1'b0), .select(1'b0), .write_phase(1'b0), .phase_value(2'd0), .detune_value(7'd0),
        .write_cal(1'b0), .cal_value(1'b0), .write_trim(4'd0), .trim_pair(12'd0),
        .write_clk_trim(4'd0), .clk_trim_pair(16'd0), .write_status(1'b0), .status_value(2'd0),
        .flags_set(5'd0), .flags_clear(1'b0), .fifo_slip(fifo_slip), .idle(idle),
        .clear_errors(1'b0), .reg_index(3'd6), .reg_rdata(reg_rdata)
    );

    // PRBS7 STREAM, eight bits an rx_clk250 edge
    logic [6:0] state = 7'h5a;
    function automatic logic [7:0] next_byte();
        logic [7:0] out;
        for (int i = 0; i < 8; i++) begin
            out[i] = state[6] ^ state[5];
            state  = {state[5:0], out[i]};
        end
        return out;
    endfunction

    real phase_ps = 1300.0;
    int  step_index = 0;
    bit  stepping = 0;

    initial begin
        real edge_time;
        edge_time = 6000.0 + phase_ps;
        forever begin
            #(edge_time - 2000.0 - $realtime);
            rx_d = next_byte();
            #2000;
            rx_clk250 = 1'b1;
            #2000;
            rx_clk250 = 1'b0;
            edge_time = edge_time + 4000.0 + (stepping ? STEP_PS : 0.0);
            stepping = 0;
        end
    end

    // WORDS PER STEP
    int valid_words = 0, missing_words = 0;
    bit counting = 0;
    always @(posedge word_clk)
        if (counting) begin
            if (rx_word_valid) valid_words++;
            else               missing_words++;
        end

    initial begin
        int errors_at_start, errors, lost;
        if ($value$plusargs("words=%d", words_per_step)) ;
        repeat (8) @(posedge word_clk);
        rst_n = 1;
        repeat (200) @(posedge word_clk);
        counting = 1;
        lost = 0;
        for (step_index = 0; step_index < STEPS; step_index++) begin
            repeat (words_per_step) @(posedge word_clk);
            stepping = 1;
        end
        repeat (words_per_step) @(posedge word_clk);
        counting = 0;
        errors = reg_rdata;
        $display("case fifo_phase_walk %s steps=%0d words=%0d missing_words=%0d error_words=%0d slip=%0d",
                 errors == 0 && missing_words == 0 && !fifo_slip && valid_words == (STEPS + 1) * words_per_step
                 ? "pass" : "MISS", STEPS, valid_words, missing_words, errors, fifo_slip);
        $finish;
    end

endmodule
