// Prints every change of the sequencer's outputs, for tests/test_row_drive.py.
`timescale 1ns / 1fs

module edges_tb #(
    parameter int PRESET_CYCLES   = 6400,
    parameter int SETTLE_CYCLES   = 1920,
    parameter int HOLD_CYCLES     = 2560,
    parameter int READBACK_CYCLES = 1280,
    parameter int RECOVERY_CYCLES = 320000,
    parameter int READ_FRAMES     = 256,
    parameter int STOP_HALF_CYCLES = 2
);

    localparam real HALF_PERIOD_NS = 7.8125;

    logic        clk;
    logic        rst_n;
    logic [15:0] sel, selb, cal, hold;
    logic        cal_en, preset, sample;

    sequencer #(
        .PRESET_CYCLES  (PRESET_CYCLES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .HOLD_CYCLES    (HOLD_CYCLES),
        .READBACK_CYCLES(READBACK_CYCLES),
        .RECOVERY_CYCLES(RECOVERY_CYCLES),
        .READ_FRAMES    (READ_FRAMES)
    ) dut (
        .clk, .rst_n, .sel, .selb, .cal, .hold, .cal_en, .preset, .sample
    );

    // Rising edge n at n clock periods, as in scripts/row_drive.py
    initial begin
        clk = 1'b1;
        rst_n = 1'b0;
        #(HALF_PERIOD_NS / 2) rst_n = 1'b1;
    end

    always #(HALF_PERIOD_NS) clk = ~clk;

    always @(sel or selb or cal or hold or cal_en or preset or sample)
        $display("%0.4f %b %b %b %b %b %b %b", $realtime, sel, selb, cal, hold, cal_en, preset,
                 sample);

    initial begin
        #(STOP_HALF_CYCLES * HALF_PERIOD_NS);
        $finish(0);
    end

endmodule
