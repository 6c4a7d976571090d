// Self-checking training bench around becil_top and two lane models.
`timescale 1ps/1ps
module becil_tb;

    parameter int LANES = 16;
    localparam int CYCLE_LIMIT = 400000;    // word_clk cycles for one training

    logic bit_clk = 0, word_clk = 0, rst_n = 0;
    always #2000 bit_clk = !bit_clk;
    initial begin
        #2000;
        forever begin
            word_clk = !word_clk;
            #4000;
        end
    end

    logic [LANES-1:0]   rx_clk250;
    logic [8*LANES-1:0] rx_d;
    logic [6*LANES-1:0] trim0, trim1, trim2, trim3;
    logic [8*LANES-1:0] clk_trim0, clk_trim1, clk_trim2, clk_trim3;
    logic [LANES-1:0]   cal_en;
    logic [2*LANES-1:0] phase_sel;
    logic [7*LANES-1:0] detune;
    logic [2*LANES-1:0] coarse;
    logic [LANES-1:0]   inj_en;
    logic [8*LANES-1:0] tx_d;
    logic [16*LANES-1:0] rx_word;
    logic [LANES-1:0]   rx_word_valid;
    logic [8:0]         reg_addr = 0;
    logic               reg_write = 0;
    logic [15:0]        reg_wdata = 0, reg_rdata;

    becil_top #(.LANES(LANES)) dut (.*);

    // LANE MODELS, lanes 0 and 1; the others keep rx_clk250 still
    for (genvar i = 0; i < 2; i++) begin : model
        becil_lane_model #(.SEED(11 + 7 * i)) lane (
            .bit_clk(bit_clk), .tx_d(tx_d[8*i +: 8]),
            .trim0(trim0[6*i +: 6]), .trim1(trim1[6*i +: 6]), .trim2(trim2[6*i +: 6]), .trim3(trim3[6*i +: 6]),
            .clk_trim0(clk_trim0[8*i +: 8]), .clk_trim1(clk_trim1[8*i +: 8]),
            .clk_trim2(clk_trim2[8*i +: 8]), .clk_trim3(clk_trim3[8*i +: 8]),
            .cal_en(cal_en[i]), .phase_sel(phase_sel[2*i +: 2]), .detune(detune[7*i +: 7]),
            .coarse(coarse[2*i +: 2]), .inj_en(inj_en[i]),
            .rx_clk250(rx_clk250[i]), .rx_d(rx_d[8*i +: 8])
        );

        always @(posedge word_clk) lane.sweeping = dut.seq.step == 3'd2 && dut.seq.lane == 4'(i);
    end
    if (LANES > 2) begin : still
        assign rx_clk250[LANES-1:2] = '0;
        assign rx_d[8*LANES-1:16]   = '0;
    end

    // REGISTER ACCESS
    task automatic write_register(input int address, input int data);
        @(posedge word_clk) #1000;
        reg_addr  = 9'(address);
        reg_wdata = 16'(data);
        reg_write = 1'b1;
        @(posedge word_clk) #1000;
        reg_write = 1'b0;
    endtask

    task automatic read_register(input int address, output int data);
        @(posedge word_clk) #1000;
        reg_addr = 9'(address);
        #100;
        data = reg_rdata;
    endtask

    function automatic int lane_address(input int lane, input int index);
        return 256 + 8 * lane + index;
    endfunction

    task automatic wait_words(input int count);
        repeat (count) @(posedge word_clk);
    endtask

    // RESULTS
    int misses = 0;
    logic [255:0] case_name;

    task automatic report(input string name, input bit pass, input string detail);
        $display("case %0s %s %0s", name, pass ? "pass" : "MISS", detail);
        if (!pass) misses++;
    endtask

    typedef struct packed {
        logic [1:0]      status;
        logic [5:0]      flags;
        logic [1:0]      phase_sel;
        logic [6:0]      detune;
        logic [1:0]      coarse;
        logic [3:0][5:0] trim;
        logic [3:0][7:0] clk_trim;
        logic            slip;
    } lane_codes_t;

    task automatic read_lane(input int lane, output lane_codes_t codes);
        int value;
        read_register(lane_address(lane, 0), value);
        codes.status = value & 3; codes.flags = value >> 2 & 63;
        codes.slip = value >> 9 & 1;
        read_register(lane_address(lane, 1), value);
        codes.phase_sel = value & 3; codes.detune = value >> 2 & 127; codes.coarse = value >> 10 & 3;
        read_register(lane_address(lane, 2), value);
        codes.trim[0] = value & 63; codes.trim[1] = value >> 8 & 63;
        read_register(lane_address(lane, 3), value);
        codes.trim[2] = value & 63; codes.trim[3] = value >> 8 & 63;
        read_register(lane_address(lane, 4), value);
        codes.clk_trim[0] = value & 255; codes.clk_trim[1] = value >> 8 & 255;
        read_register(lane_address(lane, 5), value);
        codes.clk_trim[2] = value & 255; codes.clk_trim[3] = value >> 8 & 255;
    endtask

    function automatic int trim_of(input lane_codes_t c, input int k);
        return c.trim >> (6 * k) & 63;
    endfunction

    function automatic int clk_trim_of(input lane_codes_t c, input int k);
        return c.clk_trim >> (8 * k) & 255;
    endfunction

    function automatic string codes_text(input lane_codes_t c);
        return $sformatf("status=%0d flags=%06b coarse=%0d phase_sel=%0d detune=%0d trim=%0d,%0d,%0d,%0d clk_trim=%0d,%0d,%0d,%0d",
                         c.status, c.flags, c.coarse, c.phase_sel, c.detune, c.trim[0], c.trim[1], c.trim[2], c.trim[3],
                         c.clk_trim[0], c.clk_trim[1], c.clk_trim[2], c.clk_trim[3]);
    endfunction

    // Runs training of the enabled lanes and returns the word_clk cycles taken.
    task automatic train(input int mask, output int cycles, output bit hung);
        int value;
        write_register(1, mask);
        write_register(0, 1);
        cycles = 0;
        hung = 0;
        do begin
            wait_words(64);
            cycles += 64;
            read_register(0, value);
        end while ((value & 1) && cycles < CYCLE_LIMIT);
        hung = value & 1;
    endtask

    task automatic wait_idle(output int cycles);
        int value;
        cycles = 0;
        do begin
            wait_words(16);
            cycles += 16;
            read_register(0, value);
        end while ((value & 1) && cycles < CYCLE_LIMIT);
    endtask

    // error words over a stretch of live traffic, with the FIFO flags
    task automatic traffic_errors(input int lane, input int words, output int errors, output int slips);
        int value;
        write_register(lane_address(lane, 6), 0);
        wait_words(words);
        read_register(lane_address(lane, 6), errors);
        read_register(lane_address(lane, 0), value);
        slips = value >> 9 & 1;
    endtask

    // TRAINED LANE AGAINST THE TABLES
    // The phase pick is judged against the good runs of the tables, and the
    // trims by each slicer's distance from its eye centre. The flags are
    // expected at the middle of the tables' run, never at the lane's own
    // setting, so that a pick off the middle cannot set its own answer. The
    // setting with the widest opening at the sweep's trims is printed beside
    // the lane's own for reference.
    task automatic check_trained(input string name, input int lane, input lane_codes_t c);
        int errors, slips, pick, foreign, widest, middle;
        real lsb, widest_ps, own_ps, d;
        bit pass, centred, edges_missing, picked, middle_missing;
        string detail, centres, run;

        pass = 1;
        detail = codes_text(c);

        // coarse code of the count, and no sweep at another one
        pick    = lane == 0 ? model[0].lane.picked_coarse : model[1].lane.picked_coarse;
        foreign = lane == 0 ? model[0].lane.foreign_answers : model[1].lane.foreign_answers;
        if (c.coarse != pick || foreign != 0) pass = 0;
        detail = {detail, $sformatf(" expected_coarse=%0d foreign_sweep_codes=%0d", pick, foreign)};

        // offset residuals within 1.2 trim LSB
        for (int k = 0; k < 4; k++) begin
            int threshold;
            threshold = lane == 0 ? model[0].lane.threshold_at(k, trim_of(c, k))
                                  : model[1].lane.threshold_at(k, trim_of(c, k));
            lsb = lane == 0 ? model[0].lane.offset_lsb_uv(k) : model[1].lane.offset_lsb_uv(k);
            if (threshold > 1.2 * lsb || threshold < -1.2 * lsb) pass = 0;
            detail = {detail, $sformatf(" residual%0d_uv=%0d", k, threshold)};
        end

        // phase pick in the middle of the longest good run
        if (lane == 0) model[0].lane.judge_pick(0, 3, 0, 127, c.phase_sel, c.detune, run, picked, middle);
        else           model[1].lane.judge_pick(0, 3, 0, 127, c.phase_sel, c.detune, run, picked, middle);
        if (!picked) pass = 0;
        middle_missing = middle >= 0 && (lane == 0 ? !model[0].lane.all_edges_in_reach(middle)
                                                   : !model[1].lane.all_edges_in_reach(middle));
        if (middle < 0) detail = {detail, $sformatf(" %s run_middle=none", run)};
        else detail = {detail, $sformatf(" %s run_middle=%0d/%0d expected_flags=%06b", run, middle / 128, middle % 128,
                                         middle_missing ? 6'b000100 : 6'b000000)};

        // clock trims against each eye centre; a slicer with an edge out of
        // reach at the run's middle must flag no_edges
        if (lane == 0) model[0].lane.judge_centres(centres, centred, edges_missing);
        else           model[1].lane.judge_centres(centres, centred, edges_missing);
        if (!centred) pass = 0;
        if (c.status != 2 || c.flags != (middle_missing ? 6'b000100 : 6'b000000)) pass = 0;

        // widest opening of the sweep, and the lane's own at trim 128
        if (lane == 0) model[0].lane.widest_setting(0, 3, 0, 127, 0, widest, widest_ps);
        else           model[1].lane.widest_setting(0, 3, 0, 127, 0, widest, widest_ps);
        own_ps = 0;
        for (int k = 0; k < 4; k++) begin
            d = lane == 0 ? model[0].lane.centre_distance_ps(model[0].lane.setting_of(c.phase_sel, c.detune), k, 128)
                          : model[1].lane.centre_distance_ps(model[1].lane.setting_of(c.phase_sel, c.detune), k, 128);
            if (d < 0) d = -d;
            if (d > own_ps) own_ps = d;
        end
        detail = {detail, $sformatf(" widest=%0d/%0d widest_ps=%.1f own_ps=%.1f %s", widest / 128, widest % 128,
                                    widest_ps, own_ps, centres)};

        // error-free traffic after training
        wait_words(64);
        traffic_errors(lane, 1000, errors, slips);
        if (errors != 0 || slips != 0) pass = 0;
        detail = {detail, $sformatf(" error_words=%0d/1000 slips=%0d", errors, slips)};
        report(name, pass, detail);
    endtask

    // TRAINING TRACE
    int word_cycle = 0;
    int trace = 0;
    always @(posedge word_clk) if (rst_n) word_cycle++;

    always @(posedge word_clk)
        if (trace != 0)
            case (dut.seq.state)
                dut.seq.CAL_EVAL:
                    $fdisplay(trace, "%0d,cal,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0s", word_cycle,
                              phase_sel[1:0], detune[6:0], dut.seq.slicer, lane_trim(dut.seq.slicer), 128,
                              dut.seq.words, dut.seq.ones, dut.seq.fifo_slip, dut.seq.stream_error,
                              dut.seq.density_high ? "high" : "low");
                dut.seq.SWEEP_EVAL, dut.seq.SETTLE_EVAL:
                    $fdisplay(trace, "%0d,%0s,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0s", word_cycle,
                              dut.seq.state == dut.seq.SWEEP_EVAL ? "sweep" : "settle",
                              phase_sel[1:0], detune[6:0], 0, 0, 128, dut.seq.words, 0, dut.seq.fifo_slip,
                              dut.seq.stream_error,
                              dut.seq.words == 9'(dut.seq.window) && !dut.seq.fifo_slip && !dut.seq.stream_error
                              ? "good" : "bad");
                dut.seq.TRIM_EVAL:
                    $fdisplay(trace, "%0d,trim,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0s", word_cycle,
                              phase_sel[1:0], detune[6:0], dut.seq.slicer, 0, dut.seq.trim_code,
                              dut.seq.words, 0, dut.seq.fifo_slip, dut.seq.slicer_error[dut.seq.slicer],
                              dut.seq.trim_bad ? "bad" : "good");
                default: ;
            endcase

    function automatic int lane_trim(input int slicer);
        case (slicer)
            0: return trim0[5:0];
            1: return trim1[5:0];
            2: return trim2[5:0];
            default: return trim3[5:0];
        endcase
    endfunction

    // CODES FOR THE TRANSISTOR LANE
    task automatic write_codes(input string path, input lane_codes_t c, input bit hung);
        int fh;
        string flags;
        fh = $fopen(path, "w");
        if (fh == 0) begin
            $display("becil_tb: cannot write %s", path);
            $fatal(1);
        end
        flags = "";
        if (c.flags[0]) flags = {flags, ",offset_range"};
        if (c.flags[1]) flags = {flags, ",no_eye"};
        if (c.flags[2]) flags = {flags, ",no_edges"};
        if (c.flags[3] || hung) flags = {flags, ",timeout"};
        if (c.flags[4]) flags = {flags, ",not_idle"};
        if (c.flags[5]) flags = {flags, ",coarse_range"};
        if (flags.len() == 0) flags = "none";
        else                  flags = flags.substr(1, flags.len() - 1);
        $fdisplay(fh, "phase_sel %0d", c.phase_sel);
        $fdisplay(fh, "detune %0d", c.detune);
        $fdisplay(fh, "coarse %0d", c.coarse);
        for (int k = 0; k < 4; k++) $fdisplay(fh, "trim%0d %0d", k, trim_of(c, k));
        for (int k = 0; k < 4; k++) $fdisplay(fh, "clk_trim%0d %0d", k, clk_trim_of(c, k));
        $fdisplay(fh, "status %s", c.status == 2 && !hung ? "DONE" : "FAIL");
        $fdisplay(fh, "flags %s", flags);
        $fclose(fh);
    endtask

    // BROKEN SETTING
    // The setting that the sweep picks gives random data from the pick on
    // (settle_fail) or through its settle window alone (settle_burst). In
    // trim_fail it gives random data from the first clock trim write on,
    // after a settle window that passed.
    bit settle_fail = 0, settle_burst = 0, trim_fail = 0, broken_once = 0;
    always @(posedge word_clk) begin
        if ((settle_fail || settle_burst) && dut.seq.state == dut.seq.PICK && !broken_once) begin
            broken_once = 1;
            model[0].lane.broken_setting = dut.seq.best_phase * 128 + dut.seq.best_code;
            $display("note broken setting phase_sel=%0d detune=%0d", dut.seq.best_phase, dut.seq.best_code);
        end
        if (settle_burst && dut.seq.state == dut.seq.SETTLE_EVAL && model[0].lane.broken_setting >= 0) begin
            model[0].lane.broken_setting = -1;
            $display("note setting mended after its settle window at cycle %0d", word_cycle);
        end
        if (trim_fail && dut.seq.state == dut.seq.TRIM_SET && !broken_once) begin
            broken_once = 1;
            model[0].lane.broken_setting = model[0].lane.setting_of(model[0].lane.phase_sel, model[0].lane.detune);
            $display("note broken setting phase_sel=%0d detune=%0d from cycle %0d", model[0].lane.phase_sel,
                     model[0].lane.detune, word_cycle);
        end
    end

    // FIFO RESETS OF LANE 0
    int flushes = 0;
    always @(posedge dut.lane[0].lane.fifo.rd_clear) flushes++;

    // CASES
    logic [2047:0] tables0, tables1 = 0, followup;
    logic [255:0]  name0, name1;
    logic [2047:0] codes_path, trace_path;
    real   shift0, shift1, ring_mhz_per_c, dac_mhz_per_code;
    int    cycles, expected_flags, bound;
    bit    hung, centred, edges_missing;
    string centres;
    lane_codes_t codes, trained, latest;

    initial begin
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen($sformatf("%0s", trace_path), "w");
            if (trace == 0) begin
                $display("becil_tb: cannot write the trace");
                $fatal(1);
            end
            $fdisplay(trace, "cycle,step,phase_sel,detune,slicer,trim,clk_trim,words,ones,slip,error,result");
        end
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("becil_tb: no +case");
            $fatal(1);
        end
        if (!$value$plusargs("tables=%s", tables0)) begin
            $display("becil_tb: no +tables");
            $fatal(1);
        end
        model[0].lane.load($sformatf("%0s", tables0));
        if ($value$plusargs("shift=%f", shift0)) model[0].lane.shift_ps = shift0;
        if ($test$plusargs("clean_ratio")) model[0].lane.clean_ratio = 1;
        if (!$value$plusargs("tables1=%s", tables1) && $test$plusargs("two_lanes")) tables1 = tables0;
        if (tables1 != 0) begin
            model[1].lane.load($sformatf("%0s", tables1));
            if ($value$plusargs("shift1=%f", shift1)) model[1].lane.shift_ps = shift1;
        end
        if (!$value$plusargs("followup=%s", followup)) followup = 0;
        if (followup != 0 && !($value$plusargs("ring_mhz_per_c=%f", ring_mhz_per_c) &&
                               $value$plusargs("dac_mhz_per_code=%f", dac_mhz_per_code) && dac_mhz_per_code > 0)) begin
            $display("becil_tb: +followup needs +ring_mhz_per_c and +dac_mhz_per_code");
            $fatal(1);
        end

        // a slip in the window of the setting that would have won
        if ($test$plusargs("slip")) begin
            int pick;
            pick = model[0].lane.sequencer_pick();
            model[0].lane.slip_setting = (pick >> 8 & 3) * 128 + (pick & 255);
            $display("note slip at phase_sel=%0d detune=%0d", pick >> 8 & 3, pick & 255);
        end
        if ($test$plusargs("stuck_zero")) model[0].lane.stuck_zero = 1;
        settle_fail  = $test$plusargs("settle_fail");
        settle_burst = $test$plusargs("settle_burst");
        trim_fail    = $test$plusargs("trim_fail");

        repeat (10) @(posedge word_clk);
        rst_n = 1;
        repeat (10) @(posedge word_clk);
        // relock wait from the tables, in word_clk cycles with two to spare
        write_register(4, int'($ceil(model[0].lane.relock_ns / 8.0)) + 2);
        write_register(6, 32);              // recentre span
        model[0].lane.find_eyes;
        write_register(9, model[0].lane.half_eye_codes());
        $display("note half_eye=%0d", model[0].lane.half_eye_codes());

        if ($value$plusargs("codes=%s", codes_path)) begin
            train(1, cycles, hung);
            read_lane(0, codes);
            write_codes($sformatf("%0s", codes_path), codes, hung);
            if (model[0].lane.foreign_answers != 0) begin
                $display("becil_tb: %0d sweep settings at a coarse code other than the tables' %0d",
                         model[0].lane.foreign_answers, model[0].lane.table_coarse);
                $fatal(1);
            end
            $display("trained %s cycles=%0d", codes_text(codes), cycles);
            if (trace != 0) $fclose(trace);
            $finish;
        end

        if ($value$plusargs("expect_flags=%d", expected_flags)) begin
            int expected_status, value;
            if (!$value$plusargs("expect_status=%d", expected_status)) expected_status = 3;
            if (!$value$plusargs("bound=%d", bound)) bound = CYCLE_LIMIT;
            if ($value$plusargs("watchdog=%d", value)) write_register(7, value);
            train(1, cycles, hung);
            read_lane(0, codes);
            // a lane with no edges keeps the sweep's clock trims
            centred = 1;
            centres = "";
            if (expected_status == 2) begin
                model[0].lane.judge_centres(centres, centred, edges_missing);
                centres = {" ", centres};
            end
            report($sformatf("%0s", case_name),
                   !hung && codes.status == expected_status && codes.flags == expected_flags && cycles <= bound &&
                   (expected_flags != 4 || codes.clk_trim == {4{8'd128}}) && model[0].lane.foreign_answers == 0 &&
                   centred,
                   $sformatf("%s cycles=%0d bound=%0d foreign_sweep_codes=%0d%s", codes_text(codes), cycles, bound,
                             model[0].lane.foreign_answers, centres));
        end else if ($test$plusargs("two_lanes")) begin
                train(3, cycles, hung);
                if (hung) report(case_name, 0, "sequencer still busy");
                read_lane(0, codes);
                if (!$value$plusargs("name0=%s", name0)) name0 = case_name;
                if (!$value$plusargs("name1=%s", name1)) name1 = case_name;
                check_trained($sformatf("%0s", name0), 0, codes);
                read_lane(1, codes);
                check_trained($sformatf("%0s", name1), 1, codes);
                $display("note cycles=%0d", cycles);
        end else begin
                train(1, cycles, hung);
                read_lane(0, codes);
                if (hung) report($sformatf("%0s", case_name), 0, {"sequencer still busy ", codes_text(codes)});
                else check_trained($sformatf("%0s", case_name), 0, codes);
                $display("note cycles=%0d", cycles);
        end

        // REQUESTS ON A TRAINED LANE
        if (followup != 0) begin
            int errors, slips, value, drift, expected;
            real expected_ps;
            bit picked;
            string run;

            // a line idling at 0 passes the PRBS7 recurrence: both requests refused
            read_lane(0, trained);
            model[0].lane.zero_data = 1;
            wait_words(200);
            flushes = 0;
            write_register(2, 0);           // retrain lane 0
            wait_idle(cycles);
            write_register(2, 16);          // recentre lane 0
            wait_idle(cycles);
            read_lane(0, latest);
            report($sformatf("%0s_zero_line", case_name), latest.flags == 6'b010000 && latest.status == trained.status &&
                   latest.phase_sel == trained.phase_sel && latest.detune == trained.detune &&
                   latest.coarse == trained.coarse &&
                   latest.trim == trained.trim && latest.clk_trim == trained.clk_trim && flushes == 0,
                   $sformatf("%s fifo_resets=%0d", codes_text(latest), flushes));
            model[0].lane.zero_data = 0;
            wait_words(200);

            // live traffic that is not PRBS7: both requests refused
            model[0].lane.live_data = 1;
            wait_words(200);
            flushes = 0;
            write_register(2, 0);
            wait_idle(cycles);
            write_register(2, 16);
            wait_idle(cycles);
            read_lane(0, latest);
            report($sformatf("%0s_not_idle", case_name), latest.flags == 6'b010000 && latest.status == trained.status &&
                   latest.phase_sel == trained.phase_sel && latest.detune == trained.detune &&
                   latest.coarse == trained.coarse &&
                   latest.trim == trained.trim && latest.clk_trim == trained.clk_trim && flushes == 0,
                   $sformatf("%s fifo_resets=%0d", codes_text(latest), flushes));
            model[0].lane.live_data = 0;
            wait_words(200);

            // 15 C of ring drift, then a recentre judged against the drifted
            // eye centres. The expected detune is where the trained trims
            // would meet them.
            drift = int'($floor(15.0 * ring_mhz_per_c / dac_mhz_per_code + 0.5));
            model[0].lane.drift_codes = drift;
            wait_words(50);
            traffic_errors(0, 500, errors, slips);
            $display("note drift_codes=%0d error_words_before_recentre=%0d", drift, errors);
            model[0].lane.find_eyes;
            model[0].lane.widest_setting(trained.phase_sel, trained.phase_sel, 0, 127, 1, expected, expected_ps);
            write_register(2, 16);
            wait_idle(cycles);
            read_lane(0, latest);
            model[0].lane.judge_centres(centres, centred, edges_missing);

            // the good run within the recentre span of 32 codes
            model[0].lane.judge_pick(trained.phase_sel, trained.phase_sel,
                                     trained.detune > 32 ? trained.detune - 32 : 0,
                                     trained.detune + 32 < 127 ? trained.detune + 32 : 127,
                                     latest.phase_sel, latest.detune, run, picked, value);
            wait_words(64);
            traffic_errors(0, 1000, errors, slips);
            report($sformatf("%0s_recentre_drift", case_name), latest.status == 2 && latest.flags == 0 &&
                   latest.coarse == trained.coarse && model[0].lane.foreign_answers == 0 &&
                   latest.phase_sel == trained.phase_sel && picked && centred && errors == 0 && slips == 0,
                   $sformatf("%s trained_detune=%0d expected_detune=%0d cycles=%0d %s %s error_words=%0d/1000 slips=%0d",
                             codes_text(latest), trained.detune, expected % 128, cycles, run, centres, errors,
                             slips));

            // a retrain on clean PRBS7 after the drift
            if ($sformatf("%0s", followup) == "retrain") begin
                write_register(2, 0);
                wait_idle(cycles);
                read_lane(0, latest);
                check_trained($sformatf("%0s_retrain_drift", case_name), 0, latest);
            end

            // Another coarse code written through the port, then a recentre,
            // which keeps it: the lane model must count that sweep against
            // the case, so this case passes only when it does.
            if ($test$plusargs("coarse_override")) begin
                int foreign;
                read_lane(0, trained);
                foreign = model[0].lane.foreign_answers;
                write_register(lane_address(0, 1), 2 << 10 | trained.detune << 2 | trained.phase_sel);
                wait_words(200);
                write_register(2, 16);
                wait_idle(cycles);
                read_lane(0, latest);
                foreign = model[0].lane.foreign_answers - foreign;
                report($sformatf("%0s_coarse_override", case_name), latest.coarse == 2 && foreign > 0,
                       $sformatf("%s foreign_sweep_codes=%0d", codes_text(latest), foreign));
            end
        end

        $display("misses = %0d", misses);
        $finish;
    end

endmodule
