// Training logic for sixteen lanes with one shared sequencer.
module becil_top #(
    parameter int LANES = 16
) (
    input  logic               bit_clk,     // 250 MHz
    input  logic               word_clk,    // bit_clk divided by two
    input  logic               rst_n,

    // ANALOG PORTS, lane i in bits of slice i
    input  logic [LANES-1:0]   rx_clk250,
    input  logic [8*LANES-1:0] rx_d,
    output logic [6*LANES-1:0] trim0, trim1, trim2, trim3,
    output logic [8*LANES-1:0] clk_trim0, clk_trim1, clk_trim2, clk_trim3,
    output logic [LANES-1:0]   cal_en,
    output logic [2*LANES-1:0] phase_sel,
    output logic [7*LANES-1:0] detune,
    output logic [2*LANES-1:0] coarse,
    output logic [LANES-1:0]   inj_en,

    // DATA
    output logic [8*LANES-1:0]  tx_d,
    output logic [16*LANES-1:0] rx_word,
    output logic [LANES-1:0]    rx_word_valid,

    // REGISTER PORT, word_clk
    input  logic [8:0]         reg_addr,
    input  logic               reg_write,
    input  logic [15:0]        reg_wdata,
    output logic [15:0]        reg_rdata
);

    // RESET RELEASE
    logic [1:0] reset_release;
    logic       word_rst_n;

    always @(posedge word_clk or negedge rst_n)
        if (!rst_n) reset_release <= 2'b00;
        else        reset_release <= {reset_release[0], 1'b1};

    assign word_rst_n = reset_release[1];

    // REGISTERS
    logic [15:0]  lane_write;
    logic [2:0]   lane_index;
    logic [255:0] lane_rdata;
    logic         start, request, request_recentre, busy, checked;
    logic [15:0]  lane_enable, watchdog_limit, error_slicer;
    logic [3:0]   request_lane, error_lane, seq_lane, observed_lane;
    logic [7:0]   window, relock, cal_window;
    logic [6:0]   recentre_span, half_eye;
    logic [2:0]   step;

    becil_regs regs (
        .clk(word_clk), .rst_n(word_rst_n),
        .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .lane_write(lane_write), .lane_index(lane_index), .lane_rdata(lane_rdata),
        .start(start), .lane_enable(lane_enable), .request(request), .request_lane(request_lane),
        .request_recentre(request_recentre), .window(window), .relock(relock), .cal_window(cal_window),
        .recentre_span(recentre_span), .half_eye(half_eye), .watchdog_limit(watchdog_limit), .error_lane(error_lane),
        .busy(busy), .lane(seq_lane), .step(step), .checked(checked), .error_slicer(error_slicer)
    );

    // SEQUENCER
    logic [15:0] observed_word;
    logic        observed_valid, observed_slip, observed_idle;
    logic [1:0]  observed_phase_sel, observed_coarse;
    logic [6:0]  observed_detune;
    logic [3:0]  observed_ring_count;

    logic        flush, write_phase, write_cal, cal_value, write_status, flags_clear, inj_en_value;
    logic [1:0]  phase_value, status_value, coarse_value;
    logic [6:0]  detune_value;
    logic [3:0]  write_trim, write_clk_trim;
    logic [5:0]  trim_value;
    logic [7:0]  clk_trim_value;
    logic [5:0]  flags_set;

    becil_seq seq (
        .clk(word_clk), .rst_n(word_rst_n),
        .start(start), .lane_enable(lane_enable), .request(request), .request_lane(request_lane),
        .request_recentre(request_recentre), .window(window), .relock(relock), .cal_window(cal_window),
        .recentre_span(recentre_span), .half_eye(half_eye), .watchdog_limit(watchdog_limit), .error_lane(error_lane),
        .busy(busy), .lane(seq_lane), .observed_lane(observed_lane), .step(step),
        .word(observed_word), .word_valid(observed_valid), .fifo_slip(observed_slip), .idle(observed_idle),
        .current_phase_sel(observed_phase_sel), .current_detune(observed_detune),
        .current_coarse(observed_coarse), .ring_count(observed_ring_count),
        .checked(checked), .error_slicer(error_slicer),
        .flush(flush), .write_phase(write_phase), .phase_sel(phase_value), .detune(detune_value),
        .coarse(coarse_value), .inj_en(inj_en_value),
        .write_cal(write_cal), .cal_en(cal_value), .write_trim(write_trim), .trim(trim_value),
        .write_clk_trim(write_clk_trim), .clk_trim(clk_trim_value),
        .write_status(write_status), .status(status_value), .flags_set(flags_set), .flags_clear(flags_clear)
    );

    // CODE WRITES
    // The register port overrides a lane's codes only while the sequencer
    // is idle, through the same write bus, so every code register has one
    // source.
    logic        port_codes;
    logic [3:0]  port_lane;
    logic [2:0]  port_index;
    logic        bus_write_phase, bus_write_cal, bus_cal, bus_inj_en;
    logic [1:0]  bus_phase, bus_coarse;
    logic [6:0]  bus_detune;
    logic [3:0]  bus_write_trim, bus_write_clk_trim;
    logic [11:0] bus_trim;
    logic [15:0] bus_clk_trim;

    assign port_codes = reg_write && reg_addr[8] && !busy;
    assign port_lane  = reg_addr[6:3];
    assign port_index = reg_addr[2:0];

    always @* begin
        if (busy) begin
            bus_write_phase    = write_phase;
            bus_phase          = phase_value;
            bus_detune         = detune_value;
            bus_coarse         = coarse_value;
            bus_inj_en         = inj_en_value;
            bus_write_cal      = write_cal;
            bus_cal            = cal_value;
            bus_write_trim     = write_trim;
            bus_trim           = {trim_value, trim_value};
            bus_write_clk_trim = write_clk_trim;
            bus_clk_trim       = {clk_trim_value, clk_trim_value};
        end else begin
            bus_write_phase    = port_index == 3'd1;
            bus_phase          = reg_wdata[1:0];
            bus_detune         = reg_wdata[8:2];
            bus_coarse         = reg_wdata[11:10];
            bus_inj_en         = 1'b1;
            bus_write_cal      = port_index == 3'd1;
            bus_cal            = reg_wdata[9];
            bus_write_trim     = port_index == 3'd2 ? 4'b0011 : port_index == 3'd3 ? 4'b1100 : 4'b0000;
            bus_trim           = {reg_wdata[13:8], reg_wdata[5:0]};
            bus_write_clk_trim = port_index == 3'd4 ? 4'b0011 : port_index == 3'd5 ? 4'b1100 : 4'b0000;
            bus_clk_trim       = reg_wdata;
        end
    end

    // TRANSMIT PATTERN
    // Every lane sends the same PRBS7 from one generator. Generators of their
    // own would start from the same seed on the same clock, so they would
    // repeat this one.
    logic [15:0] tx_word;
    logic [7:0]  tx_byte;

    becil_prbs_gen generator (.clk(word_clk), .rst_n(word_rst_n), .word(tx_word));
    becil_tx_gear tx_gear (.bit_clk(bit_clk), .word_clk(word_clk), .rst_n(word_rst_n), .word(tx_word), .tx_d(tx_byte));

    assign tx_d = {LANES{tx_byte}};

    // LANES
    logic [LANES-1:0] lane_slip, lane_idle;
    logic [4*LANES-1:0] lane_ring_count;

    for (genvar i = 0; i < LANES; i++) begin : lane
        logic selected;
        assign selected = busy ? seq_lane == 4'(i) : port_codes && port_lane == 4'(i);

        becil_lane lane (
            .bit_clk(bit_clk), .word_clk(word_clk), .rst_n(word_rst_n),
            .rx_clk250(rx_clk250[i]), .rx_d(rx_d[8*i +: 8]),
            .trim0(trim0[6*i +: 6]), .trim1(trim1[6*i +: 6]), .trim2(trim2[6*i +: 6]), .trim3(trim3[6*i +: 6]),
            .clk_trim0(clk_trim0[8*i +: 8]), .clk_trim1(clk_trim1[8*i +: 8]),
            .clk_trim2(clk_trim2[8*i +: 8]), .clk_trim3(clk_trim3[8*i +: 8]),
            .cal_en(cal_en[i]), .phase_sel(phase_sel[2*i +: 2]), .detune(detune[7*i +: 7]),
            .coarse(coarse[2*i +: 2]), .inj_en(inj_en[i]),
            .rx_word(rx_word[16*i +: 16]), .rx_word_valid(rx_word_valid[i]),
            .flush(flush && busy && seq_lane == 4'(i)), .select(selected),
            .write_phase(bus_write_phase), .phase_value(bus_phase), .detune_value(bus_detune),
            .coarse_value(bus_coarse), .inj_en_value(bus_inj_en),
            .write_cal(bus_write_cal), .cal_value(bus_cal),
            .write_trim(bus_write_trim), .trim_pair(bus_trim),
            .write_clk_trim(bus_write_clk_trim), .clk_trim_pair(bus_clk_trim),
            .write_status(write_status && busy), .status_value(status_value),
            .flags_set(busy ? flags_set : 6'd0), .flags_clear(flags_clear && busy),
            .fifo_slip(lane_slip[i]), .idle(lane_idle[i]), .ring_count(lane_ring_count[4*i +: 4]),
            .clear_errors(lane_write[i] && lane_index == 3'd6),
            .reg_index(lane_index), .reg_rdata(lane_rdata[16*i +: 16])
        );
    end

    for (genvar i = LANES; i < 16; i++) begin : unused_lane
        assign lane_rdata[16*i +: 16] = '0;
    end

    // OBSERVED LANE
    assign observed_word       = rx_word[16*observed_lane +: 16];
    assign observed_valid      = rx_word_valid[observed_lane];
    assign observed_slip       = lane_slip[observed_lane];
    assign observed_idle       = lane_idle[observed_lane];
    assign observed_phase_sel  = phase_sel[2*observed_lane +: 2];
    assign observed_detune     = detune[7*observed_lane +: 7];
    assign observed_coarse     = coarse[2*observed_lane +: 2];
    assign observed_ring_count = lane_ring_count[4*observed_lane +: 4];

endmodule
