// Register port of the training logic.
module becil_regs (
    input  logic         clk,               // word_clk
    input  logic         rst_n,
    input  logic [8:0]   reg_addr,
    input  logic         reg_write,
    input  logic [15:0]  reg_wdata,
    output logic [15:0]  reg_rdata,

    // LANES
    output logic [15:0]  lane_write,
    output logic [2:0]   lane_index,
    input  logic [255:0] lane_rdata,

    // SEQUENCER
    output logic         start,
    output logic [15:0]  lane_enable,
    output logic         request,
    output logic [3:0]   request_lane,
    output logic         request_recentre,
    output logic [7:0]   window,
    output logic [7:0]   relock,
    output logic [7:0]   cal_window,
    output logic [6:0]   recentre_span,
    output logic [6:0]   half_eye,          // clock trim codes
    output logic [15:0]  watchdog_limit,
    output logic [3:0]   error_lane,
    input  logic         busy,
    input  logic [3:0]   lane,
    input  logic [2:0]   step,
    input  logic         checked,
    input  logic [15:0]  error_slicer
);

    logic       lane_space;
    logic [3:0] lane_addressed;
    logic [4:0] global_index;

    assign lane_space     = reg_addr[8];
    assign lane_addressed = reg_addr[6:3];
    assign lane_index     = reg_addr[2:0];
    assign global_index   = reg_addr[4:0];

    always @*
        for (int i = 0; i < 16; i++)
            lane_write[i] = reg_write && lane_space && lane_addressed == 4'(i);

    // GLOBAL REGISTERS
    logic [5:0] bit_errors [0:15];          // per bit position, observed lane

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start            <= 1'b0;
            lane_enable      <= 16'h0001;
            request          <= 1'b0;
            request_lane     <= '0;
            request_recentre <= 1'b0;
            window           <= 8'd32;
            relock           <= 8'd24;
            cal_window       <= 8'd64;
            recentre_span    <= 7'd16;
            half_eye         <= 7'd70;
            watchdog_limit   <= 16'd512;
            error_lane       <= '0;
            for (int i = 0; i < 16; i++) bit_errors[i] <= '0;
        end else begin
            start   <= 1'b0;
            request <= 1'b0;
            for (int i = 0; i < 16; i++)
                if (checked && error_slicer[i] && bit_errors[i] != 6'h3f)
                    bit_errors[i] <= bit_errors[i] + 6'd1;
            if (reg_write && !lane_space)
                case (global_index)
                    5'h00: start <= reg_wdata[0];
                    5'h01: lane_enable <= reg_wdata;
                    5'h02: begin
                        request          <= 1'b1;
                        request_lane     <= reg_wdata[3:0];
                        request_recentre <= reg_wdata[4];
                    end
                    5'h03: window         <= reg_wdata[7:0];
                    5'h04: relock         <= reg_wdata[7:0];
                    5'h05: cal_window     <= reg_wdata[7:0];
                    5'h06: recentre_span  <= reg_wdata[6:0];
                    5'h07: watchdog_limit <= reg_wdata;
                    5'h09: half_eye       <= reg_wdata[6:0];
                    5'h08: begin
                        error_lane <= reg_wdata[3:0];
                        for (int i = 0; i < 16; i++) bit_errors[i] <= '0;
                    end
                    default: ;
                endcase
        end

    // READ
    always @*
        if (lane_space)
            reg_rdata = lane_rdata[16 * lane_addressed +: 16];
        else if (global_index[4])
            reg_rdata = {10'd0, bit_errors[global_index[3:0]]};
        else
            case (global_index)
                5'h00:   reg_rdata = {8'd0, step, lane, busy};
                5'h01:   reg_rdata = lane_enable;
                5'h02:   reg_rdata = {11'd0, request_recentre, request_lane};
                5'h03:   reg_rdata = {8'd0, window};
                5'h04:   reg_rdata = {8'd0, relock};
                5'h05:   reg_rdata = {8'd0, cal_window};
                5'h06:   reg_rdata = {9'd0, recentre_span};
                5'h07:   reg_rdata = watchdog_limit;
                5'h08:   reg_rdata = {12'd0, error_lane};
                5'h09:   reg_rdata = {9'd0, half_eye};
                default: reg_rdata = '0;
            endcase

endmodule
