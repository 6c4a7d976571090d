// Shared sequencer that trains the lanes in turn.
module becil_seq (
    input  logic        clk,                // word_clk
    input  logic        rst_n,

    // CONTROL
    input  logic        start,
    input  logic [15:0] lane_enable,
    input  logic        request,
    input  logic [3:0]  request_lane,
    input  logic        request_recentre,   // else retrain
    input  logic [7:0]  window,             // word_clk cycles a setting
    input  logic [7:0]  relock,             // word_clk cycles after a phase change
    input  logic [7:0]  cal_window,
    input  logic [6:0]  recentre_span,
    input  logic [6:0]  half_eye,           // clock trim codes from an edge to the eye centre
    input  logic [15:0] watchdog_limit,     // units of 256 word_clk cycles
    input  logic [3:0]  error_lane,
    output logic        busy,
    output logic [3:0]  lane,               // lane written
    output logic [3:0]  observed_lane,
    output logic [2:0]  step,

    // OBSERVED LANE
    input  logic [15:0] word,
    input  logic        word_valid,
    input  logic        fifo_slip,
    input  logic        idle,
    input  logic [1:0]  current_phase_sel,
    input  logic [6:0]  current_detune,
    input  logic [1:0]  current_coarse,
    input  logic [3:0]  ring_count,         // rx_clk250 edges modulo 16
    output logic        checked,
    output logic [15:0] error_slicer,

    // LANE WRITES
    output logic        flush,
    output logic        write_phase,
    output logic [1:0]  phase_sel,
    output logic [6:0]  detune,
    output logic [1:0]  coarse,
    output logic        inj_en,
    output logic        write_cal,
    output logic        cal_en,
    output logic [3:0]  write_trim,
    output logic [5:0]  trim,
    output logic [3:0]  write_clk_trim,
    output logic [7:0]  clk_trim,
    output logic        write_status,
    output logic [1:0]  status,
    output logic [5:0]  flags_set,
    output logic        flags_clear
);

    localparam logic [1:0] BUSY = 2'd1, DONE = 2'd2, FAIL = 2'd3;
    localparam logic [5:0] OFFSET_RANGE = 6'b000001, NO_EYE = 6'b000010, NO_EDGES = 6'b000100,
                           TIMEOUT = 6'b001000, NOT_IDLE = 6'b010000, COARSE_RANGE = 6'b100000;
    localparam logic [7:0] FILL_TIMEOUT = 8'd24;
    localparam logic [7:0] CAL_SETTLE = 8'd8, TRIM_SETTLE = 8'd8;   // FIFO, gear and checker history

    // The ring count runs over 512 word_clk cycles, so a ring at 500 MHz
    // gives 1024 edges of rx_clk250 and one edge is 0.49 MHz of the ring.
    localparam logic [13:0] COUNT_ZERO = 14'd2048;                  // twice the count at 500 MHz
    localparam logic [6:0]  FINE_LOW = 7'd32, FINE_HIGH = 7'd96;

    typedef enum logic [1:0] {TRAIN, RETRAIN, RECENTRE} mode_t;
    typedef enum logic [4:0] {
        IDLE, NEXT_LANE, LANE_START, REQUEST_WAIT, REQUEST_CHECK,
        CAL_SET, CAL_EVAL, CAL_NEXT,
        COARSE_SET, COARSE_COUNT, COARSE_EVAL, COARSE_NEXT,
        SWEEP_BEGIN, PHASE_BEGIN, SWEEP_SET, SWEEP_EVAL, SCAN, PHASE_END, PICK, SETTLE_EVAL,
        TRIM_START, TRIM_SET, TRIM_EVAL, TRIM_DONE,
        FINISH, FAILED, LANE_END,
        MEASURE_SETTLE, MEASURE_FLUSH, MEASURE_FILL, MEASURE_WINDOW
    } state_t;

    state_t state, measure_return;
    mode_t  mode;

    // OWN CHECKER
    logic [3:0]  checked_lane;
    logic        checker_clear;
    logic [15:0] error_stream;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            checked_lane  <= '0;
            checker_clear <= 1'b1;
        end else begin
            checked_lane  <= observed_lane;
            checker_clear <= flush || checked_lane != observed_lane;
        end

    becil_prbs_chk prbs_checker (
        .clk(clk), .clear(checker_clear), .word(word), .word_valid(word_valid),
        .checked(checked), .error_stream(error_stream), .error_slicer(error_slicer)
    );

    // STATE
    logic        start_pending, request_pending, pending_recentre;
    logic [3:0]  pending_lane;
    logic [15:0] lanes_left;
    logic [23:0] watchdog;
    logic [5:0]  fail_flags;

    logic [7:0]  timer, measure_window;
    logic        measure_flush;
    logic [8:0]  words;
    logic [9:0]  ones;
    logic        stream_error;
    logic [3:0]  slicer_error;

    logic [1:0]  slicer;
    logic [1:0]  cal_phase;                 // code 0, code 63, search
    logic [2:0]  search_bit;
    logic [5:0]  cal_code;

    logic [3:0]  ring_previous;
    logic [3:0]  ring_edges;
    logic [9:0]  count_timer;
    logic        count_high, count_seen, count_above, coarse_found;
    logic [13:0] count_sum;                 // twice the 500 MHz count less both counts, then the remainder
    logic [12:0] count_span;                // count at fine 96 less count at fine 32
    logic [3:0]  divide_step;
    logic [7:0]  quotient;                  // bits found so far
    logic [1:0]  best_coarse;

    logic [1:0]  sweep_phase;
    logic [6:0]  sweep_code, code_low, code_high, scan_code;
    logic [127:0] good;
    logic        lock_found;
    logic [6:0]  lock_low, lock_high;
    logic [7:0]  run_length;
    logic [6:0]  run_start;
    logic [7:0]  best_length;
    logic [1:0]  best_phase;
    logic [6:0]  best_code;
    logic [8:0]  best_distance;
    logic [1:0]  trained_phase;
    logic [6:0]  trained_code;

    logic [7:0]  trim_code, edge_low, last_good, outward_code, inward_code, edge_code;
    logic        trim_rising, trim_fine, trim_first, low_found;
    logic        density_high, trim_bad;
    logic [7:0]  edge_high, trim_anchor;
    logic [8:0]  trim_offset, trim_sum;     // bit 8 of a one-edge sum marks a code out of range
    logic        both_found;

    // next trim code away from and toward 128, and the end of the range
    always @* begin
        if (trim_rising) begin
            outward_code = trim_code > 8'd251 ? 8'd255 : trim_code + 8'd4;
            inward_code  = trim_code - 8'd1;
            edge_code    = 8'd255;
        end else begin
            outward_code = trim_code < 8'd4 ? 8'd0 : trim_code - 8'd4;
            inward_code  = trim_code + 8'd1;
            edge_code    = 8'd0;
        end
        edge_high   = trim_bad ? inward_code : trim_code;
        both_found  = (trim_bad || trim_fine) && low_found;
        trim_anchor = low_found ? edge_low : edge_high;
        trim_offset = both_found ? {1'b0, edge_high} : low_found ? 9'(half_eye) : -9'(half_eye);
        trim_sum    = {1'b0, trim_anchor} + trim_offset;
    end

    // SCAN CANDIDATE
    logic [7:0]  candidate_length;
    logic [6:0]  candidate_start, candidate_code;
    logic signed [9:0] candidate_offset;
    logic [8:0]  candidate_distance;
    logic        candidate_better;

    always @* begin
        candidate_length   = run_length + 8'd1;
        candidate_start    = run_length == 0 ? scan_code : run_start;
        candidate_code     = candidate_start + 7'((candidate_length - 8'd1) >> 1);
        // twice the centre against the sum of the lock edges, to keep halves
        candidate_offset   = 10'(2 * candidate_start) + 10'(candidate_length) - 10'd1
                             - 10'(lock_low) - 10'(lock_high);
        candidate_distance = candidate_offset < 0 ? 9'(-candidate_offset) : 9'(candidate_offset);
        candidate_better   = candidate_length > best_length ||
                             (candidate_length == best_length && candidate_distance < best_distance);
    end

    // RING COUNT
    // ring_count is the FIFO's write pointer after its synchroniser, so it
    // moves by at most four between word_clk edges even at 940 MHz.
    assign ring_edges = ring_count - ring_previous;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) ring_previous <= '0;
        else        ring_previous <= ring_count;

    // COARSE PICK
    // The fine code of 500 MHz is z = 64 + 32 S / d, with S = 2 x 1024 less
    // the counts at fine 32 and 96 and d their difference. The quotient is
    // floor(128 |S| / d), four times |z - 64|, found one bit a cycle against
    // 2d. The first bit rejects |S| > 2d, below code 0 or above code 128.
    logic [14:0] difference;
    logic [13:0] remainder_left;
    logic        quotient_bit, candidate;
    logic [8:0]  quotient_next;

    always @* begin
        difference     = {1'b0, count_sum} - {1'b0, count_span, 1'b0};
        quotient_bit   = !difference[14];
        remainder_left = quotient_bit ? difference[13:0] : count_sum;
        quotient_next  = {quotient, quotient_bit};
        // above code 64 the limit is code 127, a quotient of 252
        candidate      = !count_above || quotient_next < 9'd252 || quotient_next == 9'd252 && remainder_left == 0;
    end

    // GOOD SETTINGS
    // One bit a code, shifted in from the top during the sweep and out of
    // bit 0 during the scan, so bit 0 always holds scan_code.
    logic good_clk, good_shift, good_in, sweep_bad;

    assign good_shift = state == SWEEP_EVAL || state == SCAN;
    assign sweep_bad  = words != 9'(window) || fifo_slip || stream_error;
    assign good_in    = state == SWEEP_EVAL && !sweep_bad;

    becil_clock_gate good_gate (.clk(clk), .enable(good_shift), .gated_clk(good_clk));

    always @(posedge good_clk or negedge rst_n)
        if (!rst_n) good <= '0;
        else        good <= {good_in, good[127:1]};

    logic scan_in_span;
    assign scan_in_span = 7'(scan_code - code_low) <= 7'(code_high - code_low);

    logic [9:0] slicer_ones;
    always @*
        slicer_ones = 10'(word[slicer]) + 10'(word[4 + slicer]) + 10'(word[8 + slicer]) + 10'(word[12 + slicer]);

    // more ones than zeros, so the threshold is still below vref
    assign density_high = ones > 10'(2 * words);
    assign trim_bad     = words != 9'(window) || slicer_error[slicer] || stream_error || fifo_slip;

    assign busy          = state != IDLE;
    assign observed_lane = busy ? lane : error_lane;

    always @*
        case (state)
            CAL_SET, CAL_EVAL, CAL_NEXT:                          step = 3'd1;
            COARSE_SET, COARSE_COUNT, COARSE_EVAL, COARSE_NEXT:   step = 3'd4;
            SWEEP_BEGIN, PHASE_BEGIN, SWEEP_SET, SWEEP_EVAL,
            SCAN, PHASE_END, PICK, SETTLE_EVAL:                   step = 3'd2;
            TRIM_START, TRIM_SET, TRIM_EVAL, TRIM_DONE:           step = 3'd3;
            MEASURE_SETTLE, MEASURE_FLUSH, MEASURE_FILL, MEASURE_WINDOW:
                case (measure_return)
                    CAL_EVAL:   step = 3'd1;
                    TRIM_EVAL:  step = 3'd3;
                    default:    step = 3'd2;
                endcase
            IDLE:                                                 step = 3'd0;
            default:                                              step = 3'd5;
        endcase

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state            <= IDLE;
            measure_return   <= IDLE;
            mode             <= TRAIN;
            start_pending    <= 1'b0;
            request_pending  <= 1'b0;
            pending_recentre <= 1'b0;
            pending_lane     <= '0;
            lanes_left       <= '0;
            lane             <= '0;
            watchdog         <= '0;
            fail_flags       <= '0;
            timer            <= '0;
            measure_window   <= '0;
            measure_flush    <= 1'b0;
            words            <= '0;
            ones             <= '0;
            stream_error     <= 1'b0;
            slicer_error     <= '0;
            slicer           <= '0;
            cal_phase        <= '0;
            search_bit       <= '0;
            cal_code         <= '0;
            count_timer      <= '0;
            count_high       <= 1'b0;
            count_seen       <= 1'b0;
            count_above      <= 1'b0;
            coarse_found     <= 1'b0;
            count_sum        <= '0;
            count_span       <= '0;
            divide_step      <= '0;
            quotient         <= '0;
            best_coarse      <= '0;
            sweep_phase      <= '0;
            sweep_code       <= '0;
            code_low         <= '0;
            code_high        <= '0;
            scan_code        <= '0;
            lock_found       <= 1'b0;
            lock_low         <= '0;
            lock_high        <= '0;
            run_length       <= '0;
            run_start        <= '0;
            best_length      <= '0;
            best_phase       <= '0;
            best_code        <= '0;
            best_distance    <= '0;
            trained_phase    <= '0;
            trained_code     <= '0;
            trim_code        <= '0;
            edge_low         <= '0;
            last_good        <= '0;
            trim_fine        <= 1'b0;
            trim_first       <= 1'b0;
            trim_rising      <= 1'b0;
            low_found        <= 1'b0;
            flush            <= 1'b0;
            write_phase      <= 1'b0;
            phase_sel        <= '0;
            detune           <= '0;
            coarse           <= 2'd1;
            inj_en           <= 1'b1;
            write_cal        <= 1'b0;
            cal_en           <= 1'b0;
            write_trim       <= '0;
            trim             <= '0;
            write_clk_trim   <= '0;
            clk_trim         <= '0;
            write_status     <= 1'b0;
            status           <= '0;
            flags_set        <= '0;
            flags_clear      <= 1'b0;
        end else begin
            flush          <= 1'b0;
            write_phase    <= 1'b0;
            write_cal      <= 1'b0;
            write_trim     <= '0;
            write_clk_trim <= '0;
            write_status   <= 1'b0;
            flags_set      <= '0;
            flags_clear    <= 1'b0;

            if (start) start_pending <= 1'b1;
            if (request) begin
                request_pending  <= 1'b1;
                pending_lane     <= request_lane;
                pending_recentre <= request_recentre;
            end

            // WATCHDOG
            if (state == IDLE || state == NEXT_LANE || state == LANE_END)
                watchdog <= '0;
            else
                watchdog <= watchdog + 24'd1;

            if (state != IDLE && state != NEXT_LANE && state != LANE_END && state != FAILED &&
                watchdog[23:8] >= watchdog_limit) begin
                fail_flags <= TIMEOUT;
                state      <= FAILED;
            end else case (state)

                // LANE ORDER
                IDLE:
                    if (start_pending) begin
                        start_pending <= 1'b0;
                        lanes_left    <= lane_enable;
                        lane          <= '0;
                        mode          <= TRAIN;
                        state         <= NEXT_LANE;
                    end else if (request_pending) begin
                        request_pending <= 1'b0;
                        lane            <= pending_lane;
                        if (pending_recentre) mode <= RECENTRE;
                        else                  mode <= RETRAIN;
                        state           <= REQUEST_WAIT;
                    end

                NEXT_LANE:
                    if (lanes_left[lane])  state <= LANE_START;
                    else if (lane == 4'd15) state <= IDLE;
                    else                    lane  <= lane + 4'd1;

                LANE_START: begin
                    write_status <= 1'b1;
                    status       <= BUSY;
                    flags_clear  <= 1'b1;
                    write_cal    <= 1'b1;
                    cal_en       <= 1'b1;
                    slicer       <= '0;
                    cal_phase    <= '0;
                    state        <= CAL_SET;
                end

                // REQUESTS
                REQUEST_WAIT:
                    state <= REQUEST_CHECK;

                REQUEST_CHECK:
                    if (!idle) begin
                        flags_set <= NOT_IDLE;
                        state     <= LANE_END;
                    end else begin
                        trained_phase <= current_phase_sel;
                        trained_code  <= current_detune;
                        inj_en        <= 1'b1;
                        write_status  <= 1'b1;
                        status        <= BUSY;
                        flags_clear   <= 1'b1;
                        if (mode == RECENTRE) begin
                            coarse <= current_coarse;
                            state  <= SWEEP_BEGIN;
                        end else begin
                            coarse       <= 2'd0;
                            coarse_found <= 1'b0;
                            count_high   <= 1'b0;
                            state        <= COARSE_SET;
                        end
                    end

                // OFFSET CALIBRATION
                CAL_SET: begin
                    write_trim[slicer] <= 1'b1;
                    case (cal_phase)
                        2'd0:    trim <= 6'd0;
                        2'd1:    trim <= 6'd63;
                        default: trim <= cal_code | (6'd1 << search_bit);
                    endcase
                    measure_flush  <= slicer == 0 && cal_phase == 0;
                    measure_window <= cal_window;
                    measure_return <= CAL_EVAL;
                    timer          <= CAL_SETTLE;
                    state          <= MEASURE_SETTLE;
                end

                CAL_EVAL:
                    if (words != 9'(cal_window)) begin
                        fail_flags <= TIMEOUT;
                        state      <= FAILED;
                    end else case (cal_phase)
                        2'd0:
                            if (density_high) begin
                                cal_phase <= 2'd1;
                                state     <= CAL_SET;
                            end else begin
                                fail_flags <= OFFSET_RANGE;
                                state      <= FAILED;
                            end
                        2'd1:
                            if (density_high) begin
                                fail_flags <= OFFSET_RANGE;
                                state      <= FAILED;
                            end else begin
                                cal_phase  <= 2'd2;
                                search_bit <= 3'd5;
                                cal_code   <= '0;
                                state      <= CAL_SET;
                            end
                        default: begin
                            if (density_high) cal_code <= cal_code | (6'd1 << search_bit);
                            if (search_bit == 0) state <= CAL_NEXT;
                            else begin
                                search_bit <= search_bit - 3'd1;
                                state      <= CAL_SET;
                            end
                        end
                    endcase

                CAL_NEXT: begin
                    write_trim[slicer] <= 1'b1;
                    trim               <= cal_code;
                    cal_phase          <= '0;
                    if (slicer == 2'd3) begin
                        write_cal    <= 1'b1;
                        cal_en       <= 1'b0;
                        coarse       <= 2'd0;
                        coarse_found <= 1'b0;
                        count_high   <= 1'b0;
                        state        <= COARSE_SET;
                    end else begin
                        slicer <= slicer + 2'd1;
                        state  <= CAL_SET;
                    end
                end

                // COARSE CODE
                // The ring runs free with injection off, and each coarse
                // code is counted at fine 32 and then 96. The relock wait
                // comes first within the count timer.
                COARSE_SET: begin
                    write_phase <= 1'b1;
                    phase_sel   <= '0;
                    detune      <= count_high ? FINE_HIGH : FINE_LOW;
                    inj_en      <= 1'b0;
                    count_timer <= {2'b10, relock};     // relock wait, then 512 counted
                    count_seen  <= 1'b0;
                    if (!count_high) begin
                        count_sum  <= COUNT_ZERO;
                        count_span <= '0;
                    end
                    state <= COARSE_COUNT;
                end

                COARSE_COUNT: begin
                    if (!count_timer[9]) begin
                        count_sum  <= count_sum - 14'(ring_edges);
                        count_span <= count_high ? count_span + 13'(ring_edges) : count_span - 13'(ring_edges);
                        if (ring_edges != 0) count_seen <= 1'b1;
                    end
                    if (count_timer == 0) begin
                        divide_step <= '0;
                        state       <= COARSE_EVAL;
                    end else count_timer <= count_timer - 10'd1;
                end

                // step 0 takes the counts, steps 1 to 9 divide
                COARSE_EVAL:
                    if (divide_step == 0) begin
                        if (!count_seen) begin
                            fail_flags <= TIMEOUT;
                            state      <= FAILED;
                        end else if (!count_high) begin
                            count_high <= 1'b1;
                            state      <= COARSE_SET;
                        end else if (count_span[12] || count_span == 0) begin
                            state <= COARSE_NEXT;
                        end else begin
                            count_above <= !count_sum[13];
                            count_sum   <= count_sum[13] ? -count_sum : count_sum;
                            quotient    <= '0;
                            divide_step <= 4'd1;
                        end
                    end else begin
                        quotient    <= quotient_next[7:0];
                        count_sum   <= {remainder_left[12:0], 1'b0};
                        divide_step <= divide_step + 4'd1;
                        if (divide_step == 4'd1 && quotient_bit && remainder_left != 0)
                            state <= COARSE_NEXT;
                        else if (divide_step == 4'd9) begin
                            if (candidate && (!coarse_found || quotient_next < best_distance)) begin
                                coarse_found  <= 1'b1;
                                best_distance <= quotient_next;
                                best_coarse   <= coarse;
                            end
                            state <= COARSE_NEXT;
                        end
                    end

                // Lower coarse codes win ties, since a later code must be
                // strictly nearer code 64.
                COARSE_NEXT: begin
                    count_high <= 1'b0;
                    if (coarse != 2'd3) begin
                        coarse <= coarse + 2'd1;
                        state  <= COARSE_SET;
                    end else if (!coarse_found) begin
                        fail_flags <= COARSE_RANGE;
                        state      <= FAILED;
                    end else begin
                        write_phase <= 1'b1;
                        detune      <= 7'd64;
                        coarse      <= best_coarse;
                        inj_en      <= 1'b1;
                        state       <= SWEEP_BEGIN;
                    end
                end

                // PHASE SWEEP
                SWEEP_BEGIN: begin
                    best_length    <= '0;
                    best_distance  <= '1;
                    write_clk_trim <= 4'hf;
                    clk_trim       <= 8'd128;
                    if (mode == RECENTRE) begin
                        sweep_phase <= trained_phase;
                        code_low    <= trained_code > recentre_span ? trained_code - recentre_span : 7'd0;
                        code_high   <= 8'(trained_code) + 8'(recentre_span) > 8'd127 ? 7'd127
                                       : trained_code + recentre_span;
                    end else begin
                        sweep_phase <= '0;
                        code_low    <= 7'd0;
                        code_high   <= 7'd127;
                    end
                    state <= PHASE_BEGIN;
                end

                PHASE_BEGIN: begin
                    lock_found <= 1'b0;
                    lock_low   <= '0;
                    lock_high  <= '0;
                    sweep_code <= code_low;
                    state      <= SWEEP_SET;
                end

                SWEEP_SET: begin
                    write_phase    <= 1'b1;
                    phase_sel      <= sweep_phase;
                    detune         <= sweep_code;
                    measure_flush  <= 1'b1;
                    measure_window <= window;
                    measure_return <= SWEEP_EVAL;
                    timer          <= relock;
                    state          <= MEASURE_SETTLE;
                end

                SWEEP_EVAL: begin
                    if (words == 9'(window) && !fifo_slip) begin
                        if (!lock_found) lock_low <= sweep_code;
                        lock_high  <= sweep_code;
                        lock_found <= 1'b1;
                    end
                    if (sweep_code == code_high) begin
                        scan_code  <= code_high + 7'd1;
                        run_length <= '0;
                        state      <= SCAN;
                    end else begin
                        sweep_code <= sweep_code + 7'd1;
                        state      <= SWEEP_SET;
                    end
                end

                // Codes outside a recentre's span hold bits of an earlier
                // sweep and are skipped.
                SCAN: begin
                    if (good[0] && scan_in_span) begin
                        run_length <= candidate_length;
                        run_start  <= candidate_start;
                        if (candidate_better) begin
                            best_length   <= candidate_length;
                            best_distance <= candidate_distance;
                            best_phase    <= sweep_phase;
                            best_code     <= candidate_code;
                        end
                    end else begin
                        run_length <= '0;
                    end
                    if (scan_code == code_high) state <= PHASE_END;
                    else                        scan_code <= scan_code + 7'd1;
                end

                PHASE_END:
                    if (mode != RECENTRE && sweep_phase != 2'd3) begin
                        sweep_phase <= sweep_phase + 2'd1;
                        state       <= PHASE_BEGIN;
                    end else begin
                        state <= PICK;
                    end

                PICK: begin
                    write_phase <= best_length != 0 || mode == RECENTRE;
                    if (best_length == 0) begin
                        phase_sel <= trained_phase;
                        detune    <= trained_code;
                        if (mode == RECENTRE) flags_set <= NO_EYE;
                        else begin
                            fail_flags <= NO_EYE;
                            state      <= FAILED;
                        end
                    end else begin
                        phase_sel <= best_phase;
                        detune    <= best_code;
                    end
                    // relock on the chosen code and restart the FIFO
                    if (best_length != 0 || mode == RECENTRE) begin
                        measure_flush  <= 1'b1;
                        measure_window <= window;
                        measure_return <= SETTLE_EVAL;
                        timer          <= relock;
                        state          <= MEASURE_SETTLE;
                    end
                end

                // A chosen setting that fails its settle window ends a
                // training. A recentre then goes back to the trained setting
                // with its clock trims at 128 and flags no_eye.
                SETTLE_EVAL:
                    if (!sweep_bad) begin
                        slicer <= '0;
                        state  <= TRIM_START;
                    end else if (mode != RECENTRE) begin
                        fail_flags <= NO_EYE;
                        state      <= FAILED;
                    end else begin
                        write_phase <= 1'b1;
                        phase_sel   <= trained_phase;
                        detune      <= trained_code;
                        flags_set   <= NO_EYE;
                        state       <= FINISH;
                    end

                // CLOCK TRIM
                // Each side steps out four codes at a time to the first bad
                // code, then back in one code at a time to the first good one.
                // A stream error counts as bad too, because a slicer that
                // crosses into its neighbour's bit still passes its own check,
                // and a nearly square eye closes for less than four codes.
                TRIM_START: begin
                    trim_code   <= 8'd128;
                    last_good   <= 8'd128;
                    trim_first  <= 1'b1;
                    trim_rising <= 1'b0;
                    trim_fine   <= 1'b0;
                    low_found   <= 1'b0;
                    state       <= TRIM_SET;
                end

                TRIM_SET: begin
                    write_clk_trim[slicer] <= 1'b1;
                    clk_trim               <= trim_code;
                    measure_flush          <= 1'b0;
                    measure_window         <= window;
                    measure_return         <= TRIM_EVAL;
                    timer                  <= TRIM_SETTLE;
                    state                  <= MEASURE_SETTLE;
                end

                TRIM_EVAL: begin
                    state <= TRIM_SET;
                    if (trim_first) begin
                        // code 128 first, where the settle window passed
                        trim_first <= 1'b0;
                        trim_code  <= 8'd124;
                        if (trim_bad && mode == RECENTRE) begin
                            flags_set <= NO_EYE;
                            state     <= TRIM_DONE;
                        end else if (trim_bad) begin
                            fail_flags <= NO_EYE;
                            state      <= FAILED;
                        end
                    end else if (!trim_bad && !trim_fine && trim_code != edge_code) begin
                        last_good <= trim_code;
                        trim_code <= outward_code;
                    end else if (trim_bad && trim_code != inward_code && inward_code != last_good) begin
                        trim_fine <= 1'b1;
                        trim_code <= inward_code;
                    end else begin
                        // edge found, or the end of the range reached with no error
                        if (!trim_rising) begin
                            low_found   <= trim_bad || trim_fine;
                            edge_low    <= trim_bad ? inward_code : trim_code;
                            trim_rising <= 1'b1;
                            trim_fine   <= 1'b0;
                            last_good   <= 8'd128;
                            trim_code   <= 8'd132;
                        end else begin
                            // With one edge in reach the trim goes half an eye
                            // from it, and with none it stays at 128.
                            write_clk_trim[slicer] <= 1'b1;
                            if (!both_found) flags_set <= NO_EDGES;
                            if (both_found)
                                clk_trim <= trim_sum[8:1];
                            else if (low_found || trim_bad || trim_fine)
                                clk_trim <= trim_sum[8] ? {8{low_found}} : trim_sum[7:0];
                            else
                                clk_trim <= 8'd128;
                            state <= TRIM_DONE;
                        end
                    end
                end

                TRIM_DONE:
                    if (slicer == 2'd3) state <= FINISH;
                    else begin
                        slicer <= slicer + 2'd1;
                        state  <= TRIM_START;
                    end

                // END OF A LANE
                FINISH: begin
                    write_status <= 1'b1;
                    status       <= DONE;
                    state        <= LANE_END;
                end

                FAILED: begin
                    write_status <= 1'b1;
                    status       <= FAIL;
                    flags_set    <= fail_flags;
                    write_cal    <= 1'b1;
                    cal_en       <= 1'b0;
                    state        <= LANE_END;
                end

                LANE_END:
                    if (mode == TRAIN) begin
                        lanes_left[lane] <= 1'b0;
                        state            <= NEXT_LANE;
                    end else begin
                        state <= IDLE;
                    end

                // MEASUREMENT
                MEASURE_SETTLE:
                    if (timer <= 8'd1) begin
                        if (measure_flush) begin
                            flush <= 1'b1;
                            timer <= 8'd3;
                            state <= MEASURE_FLUSH;
                        end else begin
                            timer <= FILL_TIMEOUT;
                            state <= MEASURE_FILL;
                        end
                    end else timer <= timer - 8'd1;

                MEASURE_FLUSH:
                    if (timer == 0) begin
                        timer <= FILL_TIMEOUT;
                        state <= MEASURE_FILL;
                    end else timer <= timer - 8'd1;

                MEASURE_FILL: begin
                    words        <= '0;
                    ones         <= '0;
                    stream_error <= 1'b0;
                    slicer_error <= '0;
                    if (checked) begin
                        timer <= measure_window;
                        state <= MEASURE_WINDOW;
                    end else if (timer == 0) begin
                        state <= measure_return;
                    end else timer <= timer - 8'd1;
                end

                MEASURE_WINDOW: begin
                    if (checked) begin
                        words        <= words + 9'd1;
                        ones         <= ones + slicer_ones;
                        stream_error <= stream_error || error_stream != 0;
                        for (int k = 0; k < 4; k++)
                            if (error_slicer[k] || error_slicer[4 + k] || error_slicer[8 + k] || error_slicer[12 + k])
                                slicer_error[k] <= 1'b1;
                    end
                    if (timer <= 8'd1) state <= measure_return;
                    else               timer <= timer - 8'd1;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
