// Latch-based clock gate for register groups that load rarely.
module becil_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The latch is open while clk is low, so an enable that changes after
    // a rising edge reaches the gate only for the next one.
    logic enable_latch;

    always_latch
        if (!clk) enable_latch = enable;

    assign gated_clk = clk && enable_latch;

endmodule
