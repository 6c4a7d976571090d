// Behavioural lane that answers the RTL's codes from one corner's tables.
`timescale 1ps/1ps
module becil_lane_model #(
    parameter int SEED = 1
) (
    input  logic       bit_clk,
    input  logic [7:0] tx_d,
    input  logic [5:0] trim0, trim1, trim2, trim3,
    input  logic [7:0] clk_trim0, clk_trim1, clk_trim2, clk_trim3,
    input  logic       cal_en,
    input  logic [1:0] phase_sel,
    input  logic [6:0] detune,
    input  logic [1:0] coarse,
    input  logic       inj_en,
    output logic       rx_clk250,
    output logic [7:0] rx_d
);

    // TABLES
    int    threshold_uv [0:255];            // slicer * 64 + code
    int    lock_state   [0:511];            // phase_sel * 128 + detune
    real   ring_mhz     [0:511];
    real   edge_ps      [0:2047];           // setting * 4 + slicer
    real   trim_delay   [0:255];
    real   eye_mv       [0:499];
    real   free_mhz     [0:7];              // coarse * 2 + (fine 96), 0 for a stopped ring
    int    table_coarse, picked_coarse;     // params' coarse, -1 when coarse.txt has no candidate
    int    foreign_answers = 0;             // sweep settings at another coarse code
    bit    sweeping = 0;                    // set by the bench while the sequencer sweeps this lane
    int    noise_uv, sensitivity_uv;
    real   relock_ns;
    string corner;
    int    eye_centre_ps, eye_edge_ps;      // widest opening, and the closure between bits
    bit    loaded = 0;

    // BENCH CONDITIONS
    real   shift_ps      = 0;               // clock to data
    int    drift_codes   = 0;               // ring drift in detune codes
    bit    live_data     = 0;               // random data in place of tx_d
    bit    zero_data     = 0;               // a line idling at 0 in place of tx_d
    bit    stuck_zero    = 0;               // every decision 0 once cal_en is low
    int    broken_setting = -1;             // random decisions at this setting
    bit    clean_ratio   = 0;               // other-ratio locks sample the stream
    int    slip_setting  = -1;              // swallow edges at this setting

    localparam real RX_DELAY_PS = 700.0;    // ring edge to rx_clk250
    localparam int  LATENCY_BITS = 64;
    localparam real MEASURE_BYTES = 76.0;   // FIFO restart to the end of a 32-cycle window
    localparam real FIFO_MARGIN = 3.5;      // entries either side of the starting fill

    int seed = SEED;

    task automatic fail_table(input string name, input int line);
        $display("lane_model: %s garbled at line %0d", name, line + 1);
        $fatal(1);
    endtask

    task automatic load(input string dir);
        int fh, count, a, b, c;
        real x, y, t0, t1, t2, t3;
        logic [255:0] key, word;
        bit have_noise, have_sensitivity, have_relock, have_corner, have_coarse;

        fh = $fopen({dir, "/offset.txt"}, "r");
        if (fh == 0) begin $display("lane_model: no %s/offset.txt", dir); $fatal(1); end
        for (int i = 0; i < 256; i++) begin
            count = $fscanf(fh, "%d %d %d\n", a, b, c);
            if (count != 3 || a != i / 64 || b != i % 64) fail_table("offset.txt", i);
            threshold_uv[i] = c;
        end
        if (!$feof(fh)) begin
            count = $fscanf(fh, "%d", a);
            if (count == 1) fail_table("offset.txt", 256);
        end
        $fclose(fh);

        fh = $fopen({dir, "/phase.txt"}, "r");
        if (fh == 0) begin $display("lane_model: no %s/phase.txt", dir); $fatal(1); end
        for (int i = 0; i < 512; i++) begin
            count = $fscanf(fh, "%d %d %d %f %f %f %f %f\n", a, b, c, x, t0, t1, t2, t3);
            if (count != 8 || a != i / 128 || b != i % 128 || c < 0 || c > 3) fail_table("phase.txt", i);
            if (c == 0 && (t0 < 0 || t0 >= 2000 || t1 < 0 || t1 >= 2000 || t2 < 0 || t2 >= 2000 || t3 < 0 || t3 >= 2000))
                fail_table("phase.txt", i);
            if (c == 3 && x != 0) fail_table("phase.txt", i);
            lock_state[i] = c;
            ring_mhz[i]   = x;
            edge_ps[4 * i] = t0; edge_ps[4 * i + 1] = t1; edge_ps[4 * i + 2] = t2; edge_ps[4 * i + 3] = t3;
        end
        if (!$feof(fh)) begin
            count = $fscanf(fh, "%d", a);
            if (count == 1) fail_table("phase.txt", 512);
        end
        $fclose(fh);

        fh = $fopen({dir, "/trim.txt"}, "r");
        if (fh == 0) begin $display("lane_model: no %s/trim.txt", dir); $fatal(1); end
        for (int i = 0; i < 256; i++) begin
            count = $fscanf(fh, "%d %f\n", a, x);
            if (count != 2 || a != i) fail_table("trim.txt", i);
            trim_delay[i] = x;
        end
        if (trim_delay[128] != 0) fail_table("trim.txt", 128);
        if (!$feof(fh)) begin
            count = $fscanf(fh, "%d", a);
            if (count == 1) fail_table("trim.txt", 256);
        end
        $fclose(fh);

        fh = $fopen({dir, "/eye.txt"}, "r");
        if (fh == 0) begin $display("lane_model: no %s/eye.txt", dir); $fatal(1); end
        eye_centre_ps = 0;
        eye_edge_ps   = 0;
        for (int i = 0; i < 500; i++) begin
            count = $fscanf(fh, "%d %f\n", a, y);
            if (count != 2 || a != i) fail_table("eye.txt", i);
            eye_mv[i] = y;
            if (y > eye_mv[eye_centre_ps]) eye_centre_ps = i;
            if (y < eye_mv[eye_edge_ps])   eye_edge_ps = i;
        end
        if (!$feof(fh)) begin
            count = $fscanf(fh, "%d", a);
            if (count == 1) fail_table("eye.txt", 500);
        end
        $fclose(fh);

        fh = $fopen({dir, "/coarse.txt"}, "r");
        if (fh == 0) begin $display("lane_model: no %s/coarse.txt", dir); $fatal(1); end
        for (int i = 0; i < 8; i++) begin
            count = $fscanf(fh, "%d %d %f\n", a, b, x);
            if (count != 3 || a != i / 2 || b != (i % 2 ? 96 : 32) || x < 0) fail_table("coarse.txt", i);
            free_mhz[i] = x;
        end
        if (!$feof(fh)) begin
            count = $fscanf(fh, "%d", a);
            if (count == 1) fail_table("coarse.txt", 8);
        end
        $fclose(fh);

        fh = $fopen({dir, "/params.txt"}, "r");
        if (fh == 0) begin $display("lane_model: no %s/params.txt", dir); $fatal(1); end
        {have_noise, have_sensitivity, have_relock, have_corner, have_coarse} = 5'b0;
        while (!$feof(fh)) begin
            count = $fscanf(fh, "%s ", key);
            if (count != 1) break;
            if (key == "noise_uv") begin
                have_noise = $fscanf(fh, "%d\n", noise_uv) == 1;
            end else if (key == "sensitivity_uv") begin
                have_sensitivity = $fscanf(fh, "%d\n", sensitivity_uv) == 1;
            end else if (key == "relock_ns") begin
                have_relock = $fscanf(fh, "%f\n", relock_ns) == 1;
            end else if (key == "coarse") begin
                have_coarse = $fscanf(fh, "%d\n", table_coarse) == 1;
            end else begin
                count = $fscanf(fh, "%s\n", word);
                if (count != 1) fail_table("params.txt", 0);
                if (key == "corner") begin
                    corner = $sformatf("%0s", word);
                    have_corner = 1;
                end
            end
        end
        $fclose(fh);
        if (!(have_noise && have_sensitivity && have_relock && have_corner && have_coarse) || noise_uv <= 0 ||
            relock_ns <= 0 || table_coarse < 0 || table_coarse > 3) begin
            $display("lane_model: %s/params.txt lacks noise_uv, sensitivity_uv, relock_ns, corner or coarse", dir);
            $fatal(1);
        end
        picked_coarse = coarse_pick();
        if (picked_coarse >= 0 && picked_coarse != table_coarse) begin
            $display("lane_model: %s/params.txt has coarse %0d where coarse.txt picks %0d", dir, table_coarse,
                     picked_coarse);
            $fatal(1);
        end
        loaded = 1;
    endtask

    // COARSE CODE
    // The fine code of 500 MHz at each coarse code, and the pick: the code
    // whose zero lies nearest 64 within 0 to 127, the lower on a tie.
    function automatic real zero_code(input int c);
        return 32.0 + 64.0 * (500.0 - free_mhz[2 * c]) / (free_mhz[2 * c + 1] - free_mhz[2 * c]);
    endfunction

    function automatic int coarse_pick;
        int  pick;
        real z, distance, best;
        pick = -1;
        best = 1.0e9;
        for (int c = 0; c < 4; c++) begin
            if (free_mhz[2 * c + 1] <= free_mhz[2 * c]) continue;
            z = zero_code(c);
            if (z < 0.0 || z > 127.0) continue;
            distance = z > 64.0 ? z - 64.0 : 64.0 - z;
            if (distance < best) begin
                best = distance;
                pick = c;
            end
        end
        return pick;
    endfunction

    // free-running ring with injection off, on the line through fine 32 and 96
    function automatic real free_running_mhz(input int c, input int code);
        return free_mhz[2 * c] + (code - drift_codes - 32) * (free_mhz[2 * c + 1] - free_mhz[2 * c]) / 64.0;
    endfunction

    // LOOK-UPS
    function automatic int setting_of(input int sel, input int code);
        int shifted;
        shifted = code - drift_codes;
        if (shifted < 0 || shifted > 127) return -1;
        return sel * 128 + shifted;
    endfunction

    function automatic int state_of(input int setting);
        if (setting < 0) return 1;
        return lock_state[setting];
    endfunction

    function automatic real frequency_of(input int sel, input int code, input int setting);
        if (setting >= 0) return ring_mhz[setting];
        // past the table's ends, continue its slope
        return code - drift_codes < 0
            ? ring_mhz[sel * 128] - (drift_codes - code) * (ring_mhz[sel * 128 + 1] - ring_mhz[sel * 128])
            : ring_mhz[sel * 128 + 127] + (code - drift_codes - 127) * (ring_mhz[sel * 128 + 127] - ring_mhz[sel * 128 + 126]);
    endfunction

    function automatic int trim_code_of(input int slicer);
        case (slicer)
            0: return clk_trim0;
            1: return clk_trim1;
            2: return clk_trim2;
            default: return clk_trim3;
        endcase
    endfunction

    function automatic int offset_code_of(input int slicer);
        case (slicer)
            0: return trim0;
            1: return trim1;
            2: return trim2;
            default: return trim3;
        endcase
    endfunction

    // Sampling instant of a slicer at the pad. The table wraps each edge
    // into one ring period, and slicer k follows slicer 0 within it.
    function automatic real sample_ps(input int setting, input int slicer, input int clock_trim);
        real lag;
        lag = edge_ps[4 * setting + slicer] - edge_ps[4 * setting];
        if (lag < 0) lag = lag + 2000.0;
        return edge_ps[4 * setting] + lag + trim_delay[clock_trim] + shift_ps;
    endfunction

    function automatic real eye_at(input real t);
        int index;
        index = int'($floor(t - 500.0 * $floor(t / 500.0))) % 500;
        return eye_mv[index];
    endfunction

    function automatic bit right_at(input real t, input int slicer, input int offset_code);
        int threshold;
        threshold = threshold_uv[64 * slicer + offset_code];
        if (threshold < 0) threshold = -threshold;
        return eye_at(t) * 1000.0 / 2.0 > threshold + sensitivity_uv;
    endfunction

    // index of the bit whose UI holds pad time t; the decision changes bit
    // where the eye is most closed, which need not be 250 ps from its peak
    function automatic longint bit_at(input real t);
        return longint'($floor((t - eye_edge_ps) / 500.0));
    endfunction

    // LOCKING
    // A ring that is not locked 1:1 still holds the FIFO through one
    // measurement when its rate error stays within the FIFO's margin. The
    // tables mark codes that had not settled within the model's dwell as
    // free-running, and most of them run within 3 % of 500 MHz.
    function automatic bit locking_at(input int sel, input int code);
        int setting, state;
        real error;
        setting = setting_of(sel, code);
        state   = state_of(setting);
        if (setting == slip_setting && setting >= 0 || state == 3) return 0;
        if (state == 0) return 1;
        error = frequency_of(sel, code, setting) / 500.0 - 1.0;
        if (error < 0) error = -error;
        return error * MEASURE_BYTES < FIFO_MARGIN;
    endfunction

    // A setting works when the ring locks 1:1, every slicer lands inside its
    // eye at the trims given, and the four decisions are consecutive bits.
    function automatic bit works_at(input int sel, input int code, input bit trained_trims);
        int setting;
        real t;
        longint first;
        setting = setting_of(sel, code);
        if (state_of(setting) != 0 || !locking_at(sel, code)) return 0;
        for (int k = 0; k < 4; k++) begin
            t = sample_ps(setting, k, trained_trims ? trim_code_of(k) : 128);
            if (!right_at(t, k, offset_code_of(k))) return 0;
            if (k == 0) first = bit_at(t);
            else if (bit_at(t) != first + k) return 0;
        end
        return 1;
    endfunction

    // Setting that the sequencer's own rule would pick, as {phase_sel,
    // detune}. It only aims the FIFO slip of a case and never judges one.
    function automatic int sequencer_pick;
        int best_length, best_sel, best_code, best_distance, length, start, lock_low, lock_high, distance;
        bit found;
        best_length = 0; best_sel = 0; best_code = 0; best_distance = 1 << 20;
        for (int sel = 0; sel <= 3; sel++) begin
            found = 0; lock_low = 0; lock_high = 0;
            for (int code = 0; code <= 127; code++)
                if (locking_at(sel, code)) begin
                    if (!found) lock_low = code;
                    lock_high = code;
                    found = 1;
                end
            length = 0; start = 0;
            for (int code = 0; code <= 127; code++)
                if (works_at(sel, code, 0)) begin
                    if (length == 0) start = code;
                    length = length + 1;
                    distance = 2 * start + length - 1 - lock_low - lock_high;
                    if (distance < 0) distance = -distance;
                    if (length > best_length || length == best_length && distance < best_distance) begin
                        best_length = length; best_distance = distance;
                        best_sel = sel; best_code = start + (length - 1) / 2;
                    end
                end else length = 0;
        end
        return best_sel << 8 | best_code;
    endfunction

    // EYE MARGIN
    // A slicer's eye centre is the middle of the instants within one bit
    // where its decision is right at its offset trim. Its opening is judged
    // by the distance of its sampling instant from that centre.
    real eye_middle_ps [0:3];               // pad time modulo 500
    real eye_half_ps   [0:3];

    task automatic find_eyes;
        int first, last;
        for (int k = 0; k < 4; k++) begin
            first = -1; last = -1;
            for (int i = 0; i < 500; i++)
                if (right_at(eye_edge_ps + i, k, offset_code_of(k))) begin
                    if (first < 0) first = i;
                    last = i;
                end
            if (first < 0) begin
                eye_middle_ps[k] = eye_edge_ps + 250.0;
                eye_half_ps[k]   = 0;
            end else begin
                eye_middle_ps[k] = eye_edge_ps + (first + last) / 2.0;
                eye_half_ps[k]   = (last - first + 1) / 2.0;
            end
        end
    endtask

    // signed distance of a slicer's sampling instant from its eye centre
    function automatic real centre_distance_ps(input int setting, input int slicer, input int clock_trim);
        real d;
        d = sample_ps(setting, slicer, clock_trim) - eye_middle_ps[slicer];
        return d - 500.0 * $floor(d / 500.0 + 0.5);
    endfunction

    function automatic real centre_error_ps(input int slicer);
        real d;
        d = centre_distance_ps(setting_of(phase_sel, detune), slicer, trim_code_of(slicer));
        return d < 0 ? -d : d;
    endfunction

    // clock trim that brings a slicer nearest the centre of the bit it
    // samples at code 128
    function automatic int nearest_trim(input int setting, input int slicer);
        real target, error, best_error;
        int best;
        target = -centre_distance_ps(setting, slicer, 128);
        best = 128; best_error = 1.0e9;
        for (int c = 0; c < 256; c++) begin
            error = trim_delay[c] - target;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = c;
            end
        end
        return best;
    endfunction

    // The widest opening over the settings that work at the trims given:
    // the one whose worst slicer lies nearest its eye centre. Returned as
    // phase_sel * 128 + detune, -1 for none, with that distance.
    task automatic widest_setting(input int sel_low, input int sel_high, input int code_low, input int code_high,
                                  input bit trained_trims, output int best, output real best_worst);
        real worst, d;
        best_worst = 1.0e9; best = -1;
        for (int sel = sel_low; sel <= sel_high; sel++)
            for (int code = code_low; code <= code_high; code++) begin
                if (!works_at(sel, code, trained_trims)) continue;
                worst = 0;
                for (int k = 0; k < 4; k++) begin
                    d = centre_distance_ps(setting_of(sel, code), k, trained_trims ? trim_code_of(k) : 128);
                    if (d < 0) d = -d;
                    if (d > worst) worst = d;
                end
                if (worst < best_worst) begin
                    best_worst = worst;
                    best = sel * 128 + code;
                end
            end
    endtask

    // An edge is a closed eye or the first instant in a neighbouring bit.
    function automatic bit trim_right(input int setting, input int slicer, input int clock_trim);
        real t;
        t = sample_ps(setting, slicer, clock_trim);
        return right_at(t, slicer, offset_code_of(slicer)) && bit_at(t) == bit_at(sample_ps(setting, slicer, 128));
    endfunction

    // both edges of a slicer's eye within the clock trim's range
    function automatic bit edges_in_reach(input int sel, input int code, input int slicer);
        int setting;
        bit low, high;
        setting = setting_of(sel, code);
        low = 0; high = 0;
        for (int c = 127; c >= 0 && !low; c--)
            if (!trim_right(setting, slicer, c)) low = 1;
        for (int c = 129; c <= 255 && !high; c++)
            if (!trim_right(setting, slicer, c)) high = 1;
        return low && high;
    endfunction

    // Half the eye in clock trim codes at the trim's mean step, less half a
    // code, because the sequencer counts from its last good code.
    function automatic int half_eye_codes;
        real half, step;
        half = 0;
        for (int k = 0; k < 4; k++) half = half + eye_half_ps[k] / 4.0;
        step = (trim_delay[255] - trim_delay[0]) / 255.0;
        if (step <= 0 || half / step - 0.5 > 127.0) return 127;
        return $rtoi(half / step);
    endfunction

    // JUDGEMENT OF A TRAINED LANE
    // A slicer may sit at most CENTRE_LIMIT_PS further from its eye centre
    // than the clock trim nearest that centre would put it. Two edges found
    // one code apart put the centre within one trim step (at most 4.1 ps in
    // the corner tables). A slicer placed from one edge adds the spread of
    // the steps over half an eye (up to 9.6 ps at slow) and half a code of
    // rounding. The limit still leaves 218 of the 243 ps half eye at typ.
    localparam real CENTRE_LIMIT_PS = 25.0;

    task automatic judge_centres(output string text, output bit pass, output bit edges_missing);
        int setting, nearest;
        real error, best, worst, excess, unreachable;
        string detail;
        find_eyes;
        setting = setting_of(phase_sel, detune);
        pass = setting >= 0 && state_of(setting) == 0;
        edges_missing = 0;
        worst = 0; excess = 0; unreachable = 0;
        detail = "nearest_trims=";
        for (int k = 0; k < 4; k++) begin
            if (!pass) break;
            nearest = nearest_trim(setting, k);
            best  = centre_distance_ps(setting, k, nearest);
            error = centre_distance_ps(setting, k, trim_code_of(k));
            if (best < 0) best = -best;
            if (error < 0) error = -error;
            if (error > worst) worst = error;
            if (best > unreachable) unreachable = best;
            if (error - best > excess) excess = error - best;
            if (!edges_in_reach(phase_sel, detune, k)) edges_missing = 1;
            if (k > 0) detail = {detail, ","};
            detail = {detail, $sformatf("%0d", nearest)};
        end
        if (excess > CENTRE_LIMIT_PS) pass = 0;
        text = $sformatf("%s worst_centre_error_ps=%.1f unreachable_ps=%.1f centre_limit_ps=%.0f", detail, worst,
                         unreachable, CENTRE_LIMIT_PS);
    endtask

    // PHASE PICK
    // A good run is a stretch of detune codes at one phase_sel that works
    // at clock trim 128 in the tables. The pick must lie in a run as long as
    // any within the codes given, and at least PICK_SHARE of its length from
    // either end, where each code is one code wide. Half a code is allowed
    // because an even run has no middle code.
    localparam real PICK_SHARE = 0.4;

    function automatic int run_end(input int sel, input int code, input int code_limit, input int step);
        while (code + step >= 0 && code + step <= 127 && (step < 0 ? code > code_limit : code < code_limit) &&
               works_at(sel, code + step, 0))
            code = code + step;
        return code;
    endfunction

    task automatic judge_pick(input int sel_low, input int sel_high, input int code_low, input int code_high,
                              input int sel, input int code, output string text, output bit pass,
                              output int middle);
        int longest, length, start, last;
        real margin, limit;

        longest = 0;
        for (int s = sel_low; s <= sel_high; s++) begin
            length = 0;
            for (int c = code_low; c <= code_high; c++) begin
                length = works_at(s, c, 0) ? length + 1 : 0;
                if (length > longest) longest = length;
            end
        end

        pass = 0; middle = -1; margin = 0;
        start = -1; last = -1;
        limit = PICK_SHARE * longest - 0.5;
        if (sel >= sel_low && sel <= sel_high && code >= code_low && code <= code_high && works_at(sel, code, 0)) begin
            start  = run_end(sel, code, code_low, -1);
            last   = run_end(sel, code, code_high, 1);
            length = last - start + 1;
            margin = (code - start < last - code ? code - start : last - code) + 0.5;
            middle = sel * 128 + start + (length - 1) / 2;
            pass   = length == longest && margin >= limit;
        end
        text = $sformatf("good_run=%0d/%0d-%0d longest_run=%0d pick_margin_codes=%.1f pick_limit_codes=%.1f",
                         sel, start, last, longest, margin, limit);
    endtask

    // every slicer with both edges in reach at a setting given as phase_sel * 128 + detune
    function automatic bit all_edges_in_reach(input int setting);
        for (int k = 0; k < 4; k++)
            if (!edges_in_reach(setting / 128, setting % 128, k)) return 0;
        return 1;
    endfunction

    function automatic int threshold_at(input int slicer, input int code);
        return threshold_uv[64 * slicer + code];
    endfunction

    function automatic real offset_lsb_uv(input int slicer);
        return (threshold_uv[64 * slicer + 63] - threshold_uv[64 * slicer]) / 63.0;
    endfunction

    // TRANSMITTED STREAM
    logic [7:0] sent [0:511];
    longint     sent_count = 0;

    always @(posedge bit_clk) begin
        sent[sent_count % 512] = live_data ? 8'($urandom(seed)) : zero_data ? 8'd0 : tx_d;
        sent_count = sent_count + 1;
    end

    function automatic bit sent_bit(input longint index);
        return sent[(index / 8) % 512][index % 8];
    endfunction

    // DECISIONS
    function automatic bit decide(input int slicer, input real pad_ps, input bit relocking, input int state);
        int offset_code, noise;
        longint index;
        offset_code = offset_code_of(slicer);
        if (cal_en) begin
            noise = $dist_normal(seed, 0, noise_uv);
            return noise > threshold_uv[64 * slicer + offset_code];
        end
        if (relocking || state != 0 && !clean_ratio) return 1'($urandom(seed));
        if (state == 0 && !right_at(pad_ps, slicer, offset_code)) return 1'($urandom(seed));
        index = bit_at(pad_ps) - LATENCY_BITS;
        if (index < 0) return 1'($urandom(seed));
        return sent_bit(index);
    endfunction

    // RING CLOCK AND DATA
    // Per-slicer sampling results are cached until a code or a bench
    // condition changes, because each costs a table walk.
    int     setting, state, last_code, swallowed, cached_drift, cached_broken, last_foreign;
    real    period_ps, edge_time, relock_end, phase_ps, since_change, free_edge;
    bit     relocking;
    logic [7:0]  next_d, random_d;
    logic [65:0] key, cached_key;
    bit     in_eye [0:3];
    longint bit_offset [0:3];
    longint cycle;

    task automatic refresh;
        real t;
        setting = setting_of(phase_sel, detune);
        state   = state_of(setting);
        if (state == 0)
            for (int k = 0; k < 4; k++) begin
                t = sample_ps(setting, k, trim_code_of(k));
                in_eye[k]     = right_at(t, k, offset_code_of(k)) && setting != broken_setting;
                bit_offset[k] = bit_at(t - 6000.0) - LATENCY_BITS;
            end
        cached_key    = key;
        cached_drift  = drift_codes;
        cached_broken = broken_setting;
    endtask

    initial begin
        rx_clk250 = 1'b0;
        rx_d      = '0;
        wait (loaded);
        last_code    = -1;
        relock_end   = 0;
        swallowed    = 0;
        cached_drift = -1000;
        last_foreign = -1;
        free_edge    = -1.0;
        forever begin
            key = {phase_sel, detune, trim0, trim1, trim2, trim3, clk_trim0, clk_trim1, clk_trim2, clk_trim3, cal_en};
            if (key !== cached_key || drift_codes != cached_drift || broken_setting != cached_broken) refresh;
            if (phase_sel * 128 + detune != last_code) begin
                relock_end = $realtime + relock_ns * 1000.0;
                swallowed  = 0;
                last_code  = phase_sel * 128 + detune;
            end
            relocking = $realtime < relock_end;

            // the phase table belongs to the coarse code of params.txt
            if (sweeping && inj_en && coarse != table_coarse) begin
                if (last_code != last_foreign) foreign_answers++;
                last_foreign = last_code;
            end else last_foreign = -1;

            // Edges with injection off are kept on an absolute time line, so
            // that a count over thousands of periods carries no rounding.
            if (!inj_en && free_running_mhz(coarse, detune) <= 0) begin
                rx_clk250 = 1'b0;
                free_edge = -1.0;
                #4000;
                continue;
            end
            if (!inj_en) begin
                period_ps = 2.0e6 / free_running_mhz(coarse, detune);
                if (free_edge < $realtime) free_edge = $realtime;
                rx_d = 8'($urandom(seed));
                free_edge = free_edge + period_ps / 2.0;
                #(free_edge - $realtime);
                rx_clk250 = 1'b1;
                free_edge = free_edge + period_ps / 2.0;
                #(free_edge - $realtime);
                rx_clk250 = 1'b0;
                continue;
            end
            free_edge = -1.0;

            if (state == 3) begin
                rx_clk250 = 1'b0;
                #4000;
            end else if (state == 0) begin
                // next edge on the 4 ns grid of the forwarded clock, half a period ahead
                // whole picoseconds, so the edge arithmetic below is exact
                phase_ps  = $floor(edge_ps[4 * setting] + RX_DELAY_PS + 0.5);
                edge_time = 2000.0 + phase_ps + 4000.0 * $ceil(($realtime - phase_ps) / 4000.0);
                cycle     = longint'($floor((edge_time - phase_ps + 1.0) / 4000.0)) - 2;
                random_d = 8'($urandom(seed));
                for (int half = 0; half < 2; half++)
                    for (int k = 0; k < 4; k++) begin
                        longint index;
                        index = 8 * cycle + 4 * half + bit_offset[k];
                        if (cal_en)
                            next_d[4 * half + k] = $dist_normal(seed, 0, noise_uv) > threshold_uv[64 * k + offset_code_of(k)];
                        else if (relocking || !in_eye[k] || index < 0)
                            next_d[4 * half + k] = random_d[4 * half + k];
                        else
                            next_d[4 * half + k] = sent_bit(index);
                    end
                if (edge_time - 2000.0 > $realtime) #(edge_time - 2000.0 - $realtime);
                rx_d = stuck_zero && !cal_en ? 8'd0 : next_d;
                // inside the window that follows the relock wait, flush and fill
                since_change = $realtime - relock_end;
                if (setting == slip_setting && !relocking && since_change > 200000.0 && swallowed < 5) begin
                    swallowed = swallowed + 1;
                    #4000;
                end else begin
                    #2000;
                    rx_clk250 = 1'b1;
                    #2000;
                    rx_clk250 = 1'b0;
                end
            end else begin
                // free-running or locked at another ratio
                period_ps = 2.0e6 / frequency_of(phase_sel, detune, setting);
                if (!cal_en && (relocking || !clean_ratio))
                    next_d = 8'($urandom(seed));
                else
                    for (int half = 0; half < 2; half++)
                        for (int k = 0; k < 4; k++)
                            next_d[4 * half + k] = decide(k, $realtime + (half * 4 + k + 0.5) * period_ps / 8.0,
                                                          relocking, state);
                rx_d = stuck_zero && !cal_en ? 8'd0 : next_d;
                #(period_ps / 2.0);
                rx_clk250 = 1'b1;
                #(period_ps / 2.0);
                rx_clk250 = 1'b0;
            end
        end
    end

endmodule
