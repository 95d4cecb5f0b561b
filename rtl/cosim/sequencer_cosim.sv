// Sequencer with its own clock and reset, for ngspice's d_cosim (ivlng).
`timescale 1ns / 1fs

// The analog solver sees only output edges, because the 64 MHz clock and the
// reset are made here. ivlng passes at most 32 bits a port and maps the
// leftmost bit of each port to the first node of the d_cosim instance, so the
// lines leave in [0:15] ports, in the node order of sequencer_drive.
// d_cosim holds every output at 0 until the first Verilog value arrives, one
// delay into the run, so the lines that are high in reset (selb, hold, preset)
// leave inverted and their bridges invert them back. The operating point then
// already sees the reset state.
module sequencer_cosim #(
    parameter int  PRESET_CYCLES   = 64,
    parameter int  SETTLE_CYCLES   = 1920,
    parameter int  HOLD_CYCLES     = 2560,
    parameter int  READBACK_CYCLES = 1280,
    parameter int  RECOVERY_CYCLES = 64,
    parameter int  READ_FRAMES     = 2,
    parameter real HALF_PERIOD_NS  = 7.8125,
    parameter real RESET_NS        = 20.0
) (
    output logic [0:15] sel,
    output logic [0:15] selb_inverted,
    output logic [0:15] cal,
    output logic [0:15] hold_inverted,
    output logic        cal_en,
    output logic        preset_inverted,
    output logic        sample
);

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] row_sel, row_selb, row_cal, row_hold;
    logic        row_preset;

    always #(HALF_PERIOD_NS) clk = ~clk;

    // Assigned, not initialised, so that the reset edge reaches the registers
    initial begin
        rst_n = 1'b0;
        #(RESET_NS) rst_n = 1'b1;
    end

    sequencer #(
        .PRESET_CYCLES  (PRESET_CYCLES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .HOLD_CYCLES    (HOLD_CYCLES),
        .READBACK_CYCLES(READBACK_CYCLES),
        .RECOVERY_CYCLES(RECOVERY_CYCLES),
        .READ_FRAMES    (READ_FRAMES)
    ) sequencer (
        .clk,
        .rst_n,
        .sel   (row_sel),
        .selb  (row_selb),
        .cal   (row_cal),
        .hold  (row_hold),
        .cal_en,
        .preset(row_preset),
        .sample
    );

    // Row i on bit i of each port
    always_comb
        for (int i = 0; i < 16; i++) begin
            sel[i]           = row_sel[i];
            selb_inverted[i] = ~row_selb[i];
            cal[i]           = row_cal[i];
            hold_inverted[i] = ~row_hold[i];
        end

    assign preset_inverted = ~row_preset;

endmodule
