// Known answers of the lane model's eye functions on synthetic tables.
`timescale 1ps/1ps
module lane_model_tb;

    logic       bit_clk = 0;
    logic [7:0] tx_d = '0;
    logic [5:0] trim0 = 6'd35, trim1 = 6'd35, trim2 = 6'd35, trim3 = 6'd35;
    logic [7:0] clk_trim0 = 8'd128, clk_trim1 = 8'd128, clk_trim2 = 8'd128, clk_trim3 = 8'd128;
    logic [1:0] phase_sel = '0, coarse = 2'd1;
    logic [6:0] detune = 7'd64;
    logic       cal_en = 0, inj_en = 1;
    logic       rx_clk250;
    logic [7:0] rx_d;

    becil_lane_model #(.SEED(3)) lane (.*);

    logic [2047:0] tables;
    logic [1023:0] trim_list;
    int    setting, best, count, a, b, c, d;
    real   best_ps;
    bit    pass, edges_missing;
    string text;

    // rest of a ';'-separated list after its first item
    function automatic string after_semicolon(string list);
        for (int i = 0; i < list.len(); i++)
            if (list[i] == ";") return list.substr(i + 1, list.len() - 1);
        return "";
    endfunction

    initial begin
        if (!$value$plusargs("tables=%s", tables)) begin
            $display("lane_model_tb: no +tables");
            $fatal(1);
        end
        lane.load($sformatf("%0s", tables));
        lane.find_eyes;
        setting = lane.setting_of(0, 64);

        // EYE AND TRIM
        $display("eye middle=%.1f half=%.1f half_eye_codes=%0d", lane.eye_middle_ps[0], lane.eye_half_ps[0],
                 lane.half_eye_codes());
        $display("distance %.1f %.1f %.1f %.1f", lane.centre_distance_ps(setting, 0, 128),
                 lane.centre_distance_ps(setting, 1, 128), lane.centre_distance_ps(setting, 2, 128),
                 lane.centre_distance_ps(setting, 3, 128));
        $display("nearest %0d %0d %0d %0d", lane.nearest_trim(setting, 0), lane.nearest_trim(setting, 1),
                 lane.nearest_trim(setting, 2), lane.nearest_trim(setting, 3));

        // WIDEST OPENING over detune 64 and 65 at trim 128
        lane.widest_setting(0, 0, 64, 65, 0, best, best_ps);
        $display("widest %0d %.1f", best % 128, best_ps);

        // PHASE PICK at each phase_sel,detune in +picks=a,b;..., over detune
        // codes +pick_codes=low,high (0 to 127 unless given)
        if ($value$plusargs("picks=%s", trim_list)) begin
            string list;
            int low, high, middle;
            low = 0; high = 127;
            if ($value$plusargs("pick_codes=%s", text) && $sscanf(text, "%d,%d", low, high) != 2) begin
                $display("lane_model_tb: garbled +pick_codes");
                $fatal(1);
            end
            list = $sformatf("%0s", trim_list);
            while (list.len() > 0) begin
                count = $sscanf(list, "%d,%d", a, b);
                if (count != 2) begin
                    $display("lane_model_tb: garbled +picks");
                    $fatal(1);
                end
                lane.judge_pick(0, 3, low, high, a, b, text, pass, middle);
                if (middle < 0) $display("pick %0d,%0d pass=%0d middle=none %s", a, b, pass, text);
                else $display("pick %0d,%0d pass=%0d middle=%0d/%0d %s", a, b, pass, middle / 128, middle % 128, text);
                list = after_semicolon(list);
            end
        end

        // JUDGEMENT at each set of clock trims in +trims=a,b,c,d;...
        if ($value$plusargs("trims=%s", trim_list)) begin
            string list;
            list = $sformatf("%0s", trim_list);
            while (list.len() > 0) begin
                count = $sscanf(list, "%d,%d,%d,%d", a, b, c, d);
                if (count != 4) begin
                    $display("lane_model_tb: garbled +trims");
                    $fatal(1);
                end
                {clk_trim0, clk_trim1, clk_trim2, clk_trim3} = {8'(a), 8'(b), 8'(c), 8'(d)};
                #1;
                lane.judge_centres(text, pass, edges_missing);
                $display("judge %0d,%0d,%0d,%0d pass=%0d edges_missing=%0d %s", a, b, c, d, pass, edges_missing, text);
                list = after_semicolon(list);
            end
        end
        $finish;
    end

endmodule
