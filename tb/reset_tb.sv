// Unknown outputs of becil_top after reset, with every ring clock still.
`timescale 1ps/1ps
module reset_tb;

    localparam int LANES = 16;

    logic bit_clk = 0, word_clk = 0, rst_n = 0;
    always #2000 bit_clk = !bit_clk;
    initial begin
        #2000;
        forever begin
            word_clk = !word_clk;
            #4000;
        end
    end

    logic [LANES-1:0]    rx_clk250 = '0;
    logic [8*LANES-1:0]  rx_d = 'x;         // lanes not driven yet
    logic [6*LANES-1:0]  trim0, trim1, trim2, trim3;
    logic [8*LANES-1:0]  clk_trim0, clk_trim1, clk_trim2, clk_trim3;
    logic [LANES-1:0]    cal_en;
    logic [2*LANES-1:0]  phase_sel;
    logic [7*LANES-1:0]  detune;
    logic [2*LANES-1:0]  coarse;
    logic [LANES-1:0]    inj_en;
    logic [8*LANES-1:0]  tx_d;
    logic [16*LANES-1:0] rx_word;
    logic [LANES-1:0]    rx_word_valid;
    logic [8:0]          reg_addr = '0;
    logic                reg_write = 0;
    logic [15:0]         reg_wdata = '0, reg_rdata;

    becil_top dut (.*);

    int unknown = 0;

    task automatic count(input string name, input logic [255:0] value, input int width);
        int bits;
        bits = 0;
        for (int i = 0; i < width; i++) if ($isunknown(value[i])) bits++;
        if (bits != 0) $display("unknown %s %0d of %0d bits", name, bits, width);
        unknown += bits;
    endtask

    initial begin
        repeat (8) @(posedge word_clk);
        rst_n = 1;
        repeat (16) @(posedge word_clk);
        #1000;
        count("trim0", 256'(trim0), 6 * LANES);
        count("trim1", 256'(trim1), 6 * LANES);
        count("trim2", 256'(trim2), 6 * LANES);
        count("trim3", 256'(trim3), 6 * LANES);
        count("clk_trim0", 256'(clk_trim0), 8 * LANES);
        count("clk_trim1", 256'(clk_trim1), 8 * LANES);
        count("clk_trim2", 256'(clk_trim2), 8 * LANES);
        count("clk_trim3", 256'(clk_trim3), 8 * LANES);
        count("cal_en", 256'(cal_en), LANES);
        count("phase_sel", 256'(phase_sel), 2 * LANES);
        count("detune", 256'(detune), 7 * LANES);
        count("coarse", 256'(coarse), 2 * LANES);
        count("inj_en", 256'(inj_en), LANES);
        count("tx_d", 256'(tx_d), 8 * LANES);
        count("rx_word", rx_word[255:0], 16 * LANES);
        count("rx_word_valid", 256'(rx_word_valid), LANES);

        // every register address
        for (int address = 0; address < 512; address++) begin
            reg_addr = 9'(address);
            #10;
            count($sformatf("reg_rdata@%0d", address), 256'(reg_rdata), 16);
        end
        $display("x_outputs = %0d", unknown);
        $finish;
    end

endmodule
