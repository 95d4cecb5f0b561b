// One column on the sequencer through preset, a calibration burst, the
// recovery wait and the read frames, up to the next burst. It prints the
// model's figures: each row's calibration error at its readback, row 0's
// settled readings at 10 pA and 1 uA on the store left at its readback, the
// pixels' spread in the first and the last frame, the low-light recovery of pd
// before the first frame, the largest error of any reading against the row's
// settled reading, and the drift of the stores and readings over the
// recalibration interval.

`timescale 1ns / 1ps

module column_tb #(
    parameter int RECOVERY_CYCLES = 320000,
    parameter int READ_FRAMES     = 256
);

    localparam real CLOCK_NS = 15.625;
    localparam real LN10     = 2.302585092994046;

    logic        clk;
    logic        rst_n;
    logic [15:0] sel, selb, cal, hold;
    logic        cal_en, preset, sample;
    real         col, out;

    // The drawn core's deck presets for 64 cycles. The row's counts are the RTL's own.
    sequencer #(
        .PRESET_CYCLES   (64),
        .RECOVERY_CYCLES (RECOVERY_CYCLES),
        .READ_FRAMES     (READ_FRAMES)
    ) row_sequencer (
        .clk, .rst_n, .sel, .selb, .cal, .hold, .cal_en, .preset, .sample
    );

    column_model model (
        .sel, .cal, .hold, .cal_en, .preset, .col, .out
    );

    // Records
    int  samples_of_row   [16];
    real readback_error   [16];
    real store_at_release [16];
    real early_frame      [16];
    real last_frame       [16];
    real pd_gap_at_read   [16];
    real dark_reading, bright_reading;
    real worst_reading;
    int  frames_read;
    logic mixed;
    real temperature;

    // Pixel offsets: standard normal draws (Python's random.gauss, seed 1) scaled to 5.07%
    // of a decade RMS, above the fpn bench's uncalibrated spread at every corner. Row 0 stays
    // nominal, so its readback compares with the drawn core's.
    localparam real SPREAD_OF_DECADE = 0.0507;
    // A column of an array draws its own offsets, and its amplifier's at 3.7 mV RMS, the RMS of
    // the ota bench's three samples at tt. Three samples do not give the spread between columns.
    localparam real AMPLIFIER_SPREAD = 3.7e-3;
    int unsigned generator;
    int column;
    real draws [16] = '{0.0, 1.2882, 1.4494, 0.0663, -0.7645, -1.0922, 0.0313, -1.0221,
                        -1.4368, 0.1993, 0.1334, 0.5465, -0.9140, 0.0050, -0.0647, -1.5058};

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Conditions
    initial begin
        rst_n = 1'b0;
        frames_read = 0;
        worst_reading = 0.0;
        for (int row = 0; row < 16; row++) samples_of_row[row] = 0;
        mixed = $test$plusargs("mixed");
        #1;
        if ($value$plusargs("temperature=%f", temperature))
            model.temperature = temperature;
        if ($value$plusargs("column=%d", column)) begin
            generator = 32'd12345 + 32'd7919 * column;
            for (int row = 0; row < 16; row++) draws[row] = normal();
            model.amplifier_offset = model.amplifier_offset + AMPLIFIER_SPREAD * normal();
        end
        // Mixed rows alternate 10 pA and 1 uA, as the recovery bench lights them. Uniform
        // rows sit at the reference current with their offsets drawn.
        for (int row = 0; row < 16; row++)
            if (mixed)
                model.photocurrent[row] = (row % 2 == 0) ? 10e-12 : 1e-6;
            else
                model.pixel_offset[row] = draws[row] * SPREAD_OF_DECADE * model.pd_per_decade;
        #(CLOCK_NS / 4.0) rst_n = 1'b1;
    end

    // Standard normal draws, Box and Muller on a linear congruential generator
    function automatic real uniform();
        generator = generator * 32'd1664525 + 32'd1013904223;
        return (real'(generator) + 1.0) / 4294967297.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Largest reading error against the settled reading, in volts
    task automatic reading_error(input real error);
        if (error < 0) error = -error;
        if (error > worst_reading) worst_reading = error;
    endtask

    function automatic int one_row(input logic [15:0] lines);
        for (int row = 0; row < 16; row++)
            if (lines[row]) return row;
        return -1;
    endfunction

    // Stores as their holds open
    always @(negedge hold[0] or negedge hold[1] or negedge hold[2] or negedge hold[3]
             or negedge hold[4] or negedge hold[5] or negedge hold[6] or negedge hold[7]
             or negedge hold[8] or negedge hold[9] or negedge hold[10] or negedge hold[11]
             or negedge hold[12] or negedge hold[13] or negedge hold[14] or negedge hold[15]) begin
        #1;
        if (!preset)
            for (int row = 0; row < 16; row++)
                if (cal[row]) store_at_release[row] = model.store[row];
    end

    // Samples
    always @(posedge sample) begin
        int row;
        row = one_row(sel);
        if (row < 0) begin
            $display("column_tb: a sample at %.3f ns found no row selected", $realtime);
            $fatal(1);
        end
        if (cal[row]) begin
            samples_of_row[row]++;
            if (samples_of_row[row] == 2)
                readback_error[row] = col - model.vref;
            // Row 0 settled at 10 pA and 1 uA on its store at the readback, as the model bench's
            // reading deck holds the transistors' store
            if (row == 0 && samples_of_row[row] == 2) begin
                dark_reading = model.reading_at(0, 10e-12);
                bright_reading = model.reading_at(0, 1e-6);
            end
            // pd against its settled level two clocks before the first frame
            if (row == 15 && samples_of_row[row] == 2)
                fork
                    begin
                        #(RECOVERY_CYCLES * CLOCK_NS);
                        for (int other = 0; other < 16; other++)
                            pd_gap_at_read[other] = model.pd[other] - model.pd_settled(other);
                    end
                join_none
        end else begin
            if (row == 0) frames_read++;
            reading_error(out - model.settled_out[row]);
            // The first row after the wait reads from a column that sat at the rail, so the
            // spread right after calibration is taken in the second frame.
            if (frames_read == 2) begin
                early_frame[row] = out;
            end
            last_frame[row] = out;
        end
    end

    // Figures at the next burst's first select
    always @(posedge cal[0]) begin
        if (frames_read == READ_FRAMES) begin
            report();
            $finish;
        end
    end

    function automatic real spread(input real readings [16], input real decade);
        real mean, sum;
        mean = 0.0;
        for (int row = 0; row < 16; row++) mean += readings[row] / 16.0;
        sum = 0.0;
        for (int row = 0; row < 16; row++) sum += (readings[row] - mean) ** 2;
        return 100.0 * 1000.0 * $sqrt(sum / 16.0) / decade;
    endfunction

    task automatic report();
        real decade, worst_error, worst_recovery, worst_drift, worst_droop, value;
        decade = 1000.0 * model.pd_per_decade * model.column_per_pd * model.buffer_gain;
        worst_error = 0.0;
        worst_recovery = 0.0;
        worst_drift = 0.0;
        worst_droop = 0.0;
        for (int row = 0; row < 16; row++) begin
            value = 1000.0 * readback_error[row];
            if ((value < 0 ? -value : value) > (worst_error < 0 ? -worst_error : worst_error))
                worst_error = value;
            value = 100.0 * pd_gap_at_read[row] / model.pd_per_decade;
            if (value < 0) value = -value;
            if (value > worst_recovery) worst_recovery = value;
            value = 100.0 * 1000.0 * (last_frame[row] - early_frame[row]) / decade;
            if (value < 0) value = -value;
            if (value > worst_drift) worst_drift = value;
            value = 1000.0 * (model.store[row] - store_at_release[row]);
            if (value < 0) value = -value;
            if (value > worst_droop) worst_droop = value;
        end
        if ($test$plusargs("rows"))
            for (int row = 0; row < 16; row++)
                $display("row %0d readback %.4f mV early %.6f last %.6f store %.6f", row,
                         1000.0 * readback_error[row], early_frame[row], last_frame[row], model.store[row]);
        $display("model_cal_error_mv = %.6f", 1000.0 * readback_error[0]);
        $display("model_burst_error_mv = %.6f", worst_error);
        $display("model_dark_out_v = %.6f", dark_reading);
        $display("model_bright_out_v = %.6f", bright_reading);
        if (mixed) begin
            $display("model_recovery_pct = %.6f", worst_recovery);
            $display("model_frames_error_pct = %.6f", 100.0 * 1000.0 * worst_reading / decade);
        end
        else begin
            $display("model_fpn_early_pct = %.6f", spread(early_frame, decade));
            $display("model_fpn_interval_pct = %.6f", spread(last_frame, decade));
        end
        $display("model_interval_drift_pct = %.6f", worst_drift);
        $display("model_interval_droop_mv = %.6f", worst_droop);
        $display("model_interval_us = %.3f", $realtime / 1000.0);
    endtask

    // Limit by cycles: the sequence plus a margin of one burst
    initial begin
        repeat (2 * 16 * (row_sequencer.SETTLE_CYCLES + row_sequencer.HOLD_CYCLES
                          + row_sequencer.READBACK_CYCLES + 4)
                + 64 + RECOVERY_CYCLES + READ_FRAMES * 128 + 1000) @(posedge clk);
        $display("column_tb: the next burst did not begin");
        $fatal(1);
    end

endmodule
