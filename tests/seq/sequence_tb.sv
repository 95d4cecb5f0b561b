// Self-checking bench of the row sequencer on the column model.
`timescale 1ns / 1fs

module sequence_tb;

    localparam real CLOCK_NS = 15.625;
    localparam real HALF_NS  = CLOCK_NS / 2.0;
    localparam real SLACK_NS = 0.001;
    localparam real NEVER    = -1.0e12;
    localparam int  ROWS     = 16;
    localparam int  STDERR   = 32'h8000_0002;

    // Minimum gaps. A row's hold closes a clock after its sel, cal and cal_en rise and opens a clock
    // before they fall, and every hold opens a clock before preset falls. A read row is deselected
    // on the falling edge after its sample, so the next select and the sample itself keep half a
    // clock from any select edge.
    localparam real SWITCH_GAP_NS = CLOCK_NS;
    localparam real SELECT_GAP_NS = HALF_NS;
    localparam real SAMPLE_GAP_NS = HALF_NS;

    // A readback counts as settled with pd within 0.1 mV of its settled value. That is about 0.09 mV
    // at the column, a sixth of the 0.6 mV that the FPN budget at the reference current allows for
    // every term together, and a fifteenth of the model's 1.5 mV agreement bar.
    localparam real SETTLED_V = 1.0e-4;

    // A broken sequence repeats its fault thousands of times, so each rule prints its first hundred.
    localparam int PRINTED_PER_RULE = 100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] sel, selb, cal, hold;
    logic        cal_en, preset, sample;
    real         col, out;

    // Sequencer at its defaults
    sequencer sequencer_under_test (
        .clk, .rst_n, .sel, .selb, .cal, .hold, .cal_en, .preset, .sample
    );

    column_model column (
        .sel, .cal, .hold, .cal_en, .preset, .col, .out
    );

    always #(HALF_NS) clk = ~clk;

    // Sequencer parameters
    int preset_cycles, settle_cycles, hold_cycles, readback_cycles, recovery_cycles, read_frames;
    int pixel_cycles;

    initial begin
        preset_cycles   = sequencer_under_test.PRESET_CYCLES;
        settle_cycles   = sequencer_under_test.SETTLE_CYCLES;
        hold_cycles     = sequencer_under_test.HOLD_CYCLES;
        readback_cycles = sequencer_under_test.READBACK_CYCLES;
        recovery_cycles = sequencer_under_test.RECOVERY_CYCLES;
        read_frames     = sequencer_under_test.READ_FRAMES;
        pixel_cycles    = sequencer_under_test.PIXEL_CYCLES;
    end

    // Photocurrents from 10 pA to 1 uA, a third of a decade apart, neighbouring rows far apart
    initial begin
        #0.5;
        for (int row = 0; row < ROWS; row++)
            column.photocurrent[row] = 10.0 ** (-11.0 + ((7 * row) % ROWS) / 3.0);
    end

    // Edge times
    real sel_rise [ROWS], sel_fall [ROWS];
    real cal_rise [ROWS], cal_fall [ROWS];
    real hold_rise [ROWS], hold_fall [ROWS];
    real cal_en_rise = NEVER, cal_en_fall = NEVER;
    real preset_fall = NEVER;
    real sample_rise = NEVER;
    real select_edge = NEVER;

    // Changes of sel, selb, cal, hold, cal_en, preset and sample since the last strobe
    int changes [4 * ROWS + 3];

    logic [15:0] sel_seen, selb_seen, cal_seen, hold_seen;
    logic        cal_en_seen, preset_seen, sample_seen;
    logic        armed = 1'b0;

    // Levels at the last strobe
    logic [15:0] sel_before, selb_before, cal_before, hold_before;
    logic        cal_en_before, preset_before, sample_before;
    int          calibrating_before = -1;

    // Bursts and frames
    int          bursts = 0;
    logic        in_burst = 1'b0;
    int          row_due = 0;
    logic [15:0] calibrated = '0;
    real         burst_end = NEVER;
    int          reads = 0;
    logic [15:0] preset_closed = '0;

    // Calibration and read under way
    int          window_row = -1;
    int          window_holds, window_uncalibrated, window_readbacks;
    int          windows_closed = 0;
    int          read_row = -1;
    int          read_samples;

    // pd at every strobe, over the three windows before a readback
    real         pd_history [];
    int          window_strobes, history_depth;
    int          history_next = 0;
    int          history_filled = 0;
    real         worst_settling = 0.0;
    int          worst_settling_row = -1;

    int          failures = 0;
    int          failures_of [string];
    longint      strobes = 0;
    longint      strobe_limit;
    logic        finished = 1'b0;

    function automatic void fail(input real at, input string rule, input string detail);
        failures++;
        if (!failures_of.exists(rule))
            failures_of[rule] = 0;
        failures_of[rule]++;
        if (failures_of[rule] <= PRINTED_PER_RULE)
            $fdisplay(STDERR, "%0.4f ns, %s: %s", at, rule, detail);
    endfunction

    function automatic string rows_of(input logic [15:0] lines);
        string text = "";
        for (int row = 0; row < ROWS; row++)
            if (lines[row])
                text = (text == "") ? $sformatf("%0d", row) : $sformatf("%s, %0d", text, row);
        return (text == "") ? "none" : text;
    endfunction

    function automatic string line_name(input int line);
        string names [4] = '{"sel", "selb", "cal", "hold"};
        if (line < 4 * ROWS)
            return $sformatf("%s%0d", names[line / ROWS], line % ROWS);
        if (line == 4 * ROWS)
            return "cal_en";
        if (line == 4 * ROWS + 1)
            return "preset";
        return "sample";
    endfunction

    // Checkers start once reset is in
    task automatic arm();
        for (int row = 0; row < ROWS; row++) begin
            sel_rise[row]  = NEVER;
            sel_fall[row]  = NEVER;
            cal_rise[row]  = NEVER;
            cal_fall[row]  = NEVER;
            hold_rise[row] = NEVER;
            hold_fall[row] = NEVER;
        end
        foreach (changes[line])
            changes[line] = 0;
        {sel_seen, selb_seen, cal_seen, hold_seen}         = {sel, selb, cal, hold};
        {cal_en_seen, preset_seen, sample_seen}            = {cal_en, preset, sample};
        {sel_before, selb_before, cal_before, hold_before} = {sel, selb, cal, hold};
        {cal_en_before, preset_before, sample_before}      = {cal_en, preset, sample};
        armed = 1'b1;
    endtask

    // Reset, asserted between edges so that its own edge reaches the registers
    initial begin
        #1 rst_n = 1'b0;
        #1 arm();
        #(2.0 * CLOCK_NS) rst_n = 1'b1;
    end

    // Edge recorders
    always @(sel) if (armed && sel !== sel_seen) begin
        for (int row = 0; row < ROWS; row++)
            if (sel[row] !== sel_seen[row]) begin
                changes[row]++;
                if (sel[row]) sel_rise[row] = $realtime;
                else          sel_fall[row] = $realtime;
            end
        if ($realtime - sample_rise < SAMPLE_GAP_NS - SLACK_NS)
            fail($realtime, "sample edges",
                 $sformatf("select edge of row %s %0.3f ns after the sample, under half a clock",
                           rows_of(sel ^ sel_seen), $realtime - sample_rise));
        select_edge = $realtime;
        sel_seen    = sel;
    end

    always @(selb) if (armed && selb !== selb_seen) begin
        for (int row = 0; row < ROWS; row++)
            if (selb[row] !== selb_seen[row])
                changes[ROWS + row]++;
        selb_seen = selb;
    end

    always @(cal) if (armed && cal !== cal_seen) begin
        for (int row = 0; row < ROWS; row++)
            if (cal[row] !== cal_seen[row]) begin
                changes[2 * ROWS + row]++;
                if (cal[row]) cal_rise[row] = $realtime;
                else          cal_fall[row] = $realtime;
            end
        cal_seen = cal;
    end

    always @(hold) if (armed && hold !== hold_seen) begin
        for (int row = 0; row < ROWS; row++)
            if (hold[row] !== hold_seen[row]) begin
                changes[3 * ROWS + row]++;
                if (hold[row]) hold_rise[row] = $realtime;
                else           hold_fall[row] = $realtime;
            end
        hold_seen = hold;
    end

    always @(cal_en) if (armed && cal_en !== cal_en_seen) begin
        changes[4 * ROWS]++;
        if (cal_en) cal_en_rise = $realtime;
        else        cal_en_fall = $realtime;
        cal_en_seen = cal_en;
    end

    always @(preset) if (armed && preset !== preset_seen) begin
        changes[4 * ROWS + 1]++;
        if (!preset) preset_fall = $realtime;
        preset_seen = preset;
    end

    always @(sample) if (armed && sample !== sample_seen) begin
        changes[4 * ROWS + 2]++;
        if (sample) begin
            sample_rise = $realtime;
            if ($realtime - select_edge < SAMPLE_GAP_NS - SLACK_NS)
                fail($realtime, "sample edges",
                     $sformatf("sample %0.3f ns after a select edge, under half a clock", $realtime - select_edge));
        end
        sample_seen = sample;
    end

    // Hold opening before a line of its calibration falls
    function automatic void check_hold_opened(input int row, input string name, input real fall, input real rise);
        if (hold_rise[row] < rise)
            return;
        if (hold[row])
            fail(fall, "hold timing", $sformatf("row %0d's %s fell with its hold still closed", row, name));
        else if (fall - hold_fall[row] < SWITCH_GAP_NS - SLACK_NS)
            fail(fall, "hold timing", $sformatf("row %0d's hold opened %0.3f ns before its %s fell, under a clock",
                                                row, fall - hold_fall[row], name));
    endfunction

    // Hold closing after the lines of its calibration rise
    function automatic void check_hold_closed(input int row);
        real closed = hold_rise[row];
        if (closed - sel_rise[row] < SWITCH_GAP_NS - SLACK_NS)
            fail(closed, "hold timing", $sformatf("row %0d's hold closed %0.3f ns after its sel rose, under a clock",
                                                  row, closed - sel_rise[row]));
        if (closed - cal_rise[row] < SWITCH_GAP_NS - SLACK_NS)
            fail(closed, "hold timing", $sformatf("row %0d's hold closed %0.3f ns after its cal rose, under a clock",
                                                  row, closed - cal_rise[row]));
        if (closed - cal_en_rise < SWITCH_GAP_NS - SLACK_NS)
            fail(closed, "hold timing", $sformatf("row %0d's hold closed %0.3f ns after cal_en rose, under a clock",
                                                  row, closed - cal_en_rise));
    endfunction

    // Calibrations of a burst
    function automatic void begin_calibration(input int row);
        real at = cal_rise[row];
        if (!in_burst) begin
            if (bursts > 0 && reads != read_frames * ROWS)
                fail(at, "frames", $sformatf("%0d row reads between bursts, where %0d frames make %0d", reads,
                                             read_frames, read_frames * ROWS));
            bursts++;
            in_burst   = 1'b1;
            row_due    = 0;
            calibrated = '0;
        end
        if (calibrated[row])
            fail(at, "calibration", $sformatf("row %0d calibrated twice in burst %0d", row, bursts));
        else if (row != row_due)
            fail(at, "calibration", $sformatf("row %0d calibrated where row %0d was due", row, row_due));
        calibrated[row]     = 1'b1;
        row_due             = row + 1;
        window_row          = row;
        window_holds        = 0;
        window_uncalibrated = 0;
        window_readbacks    = 0;
        if (bursts == 2 && row == 1)
            finished = 1'b1;
    endfunction

    function automatic void end_calibration(input int row);
        real at = cal_fall[row];
        if (window_holds != 1)
            fail(at, "calibration", $sformatf("row %0d's hold closed %0d times in its calibration", row,
                                              window_holds));
        if (window_uncalibrated != 1)
            fail(at, "calibration", $sformatf("row %0d read %0d times before its hold closed, where it is read once",
                                              row, window_uncalibrated));
        if (window_readbacks != 1)
            fail(at, "readback", $sformatf("row %0d read back %0d times", row, window_readbacks));
        burst_end  = at;
        window_row = -1;
        windows_closed++;
    endfunction

    // Reads of the frames
    function automatic void begin_read(input int row);
        real at = sel_rise[row];
        if (in_burst) begin
            in_burst = 1'b0;
            if (calibrated != '1)
                fail(at, "calibration", $sformatf("burst %0d ended without row %s", bursts, rows_of(~calibrated)));
            if (at - burst_end < recovery_cycles * CLOCK_NS - SLACK_NS)
                fail(at, "recovery", $sformatf("first read %0.3f us after the burst, under the %0.3f us wait",
                                               (at - burst_end) / 1000.0, recovery_cycles * CLOCK_NS / 1000.0));
            reads = 0;
        end else if (bursts == 0)
            fail(at, "frames", $sformatf("row %0d read before the first burst", row));
        if (row != reads % ROWS)
            fail(at, "frames", $sformatf("row %0d read where row %0d was due", row, reads % ROWS));
        reads++;
        read_row     = row;
        read_samples = 0;
    endfunction

    function automatic void end_read(input int row);
        if (read_samples != 1)
            fail(sel_fall[row], "frames", $sformatf("row %0d sampled %0d times in its read", row, read_samples));
        read_row = -1;
    endfunction

    // Readback
    function automatic real pd_back(input int row, input int windows);
        int slot = (history_next - windows * window_strobes + history_depth) % history_depth;
        return pd_history[slot * ROWS + row];
    endfunction

    // pd follows its settled value, which drifts with the store's droop, as a first-order lag. It is
    // sampled at the readback and one, two and three windows before it, each a quarter of the readback
    // wait. The second differences drop the drift and give the lag's decay over a window, the last
    // window then gives the drift, and pd's distance from its settled value is the decaying remainder
    // less the drift over one time constant. A history that does not decay counts whole.
    function automatic real settling_error(input int row);
        real level [4];
        real first, second, ratio, drift, error;
        level[3] = column.pd[row];
        for (int windows = 1; windows <= 3; windows++)
            level[3 - windows] = pd_back(row, windows);
        first  = (level[2] - level[1]) - (level[1] - level[0]);
        second = (level[3] - level[2]) - (level[2] - level[1]);
        ratio  = (first != 0.0) ? second / first : 0.0;
        if (ratio > 0.0 && ratio < 1.0) begin
            drift = (level[3] - level[2]) + second * ratio / (1.0 - ratio);
            error = second * ratio * ratio / ((1.0 - ratio) * (1.0 - ratio)) + drift / $ln(ratio);
        end else
            error = ((first < 0.0) ? -first : first) + ((second < 0.0) ? -second : second);
        return (error < 0.0) ? -error : error;
    endfunction

    function automatic void check_readback(input int row);
        real since_hold = sample_rise - hold_fall[row];
        real error;
        if (since_hold < SWITCH_GAP_NS - SLACK_NS)
            fail(sample_rise, "readback", $sformatf("row %0d read back %0.3f ns after its hold opened, under a clock",
                                                    row, since_hold));
        if (history_filled < history_depth || since_hold < 3 * window_strobes * HALF_NS) begin
            fail(sample_rise, "readback",
                 $sformatf("row %0d read back %0.3f us after its hold opened, inside its settling windows", row,
                           since_hold / 1000.0));
            return;
        end
        error = settling_error(row);
        if (error > worst_settling) begin
            worst_settling     = error;
            worst_settling_row = row;
        end
        if (error > SETTLED_V)
            fail(sample_rise, "readback", $sformatf("row %0d read back with pd %0.1f uV from settled, over %0.1f uV",
                                                    row, 1.0e6 * error, 1.0e6 * SETTLED_V));
    endfunction

    // Every half clock, a quarter clock after the edge, with the lines settled
    task automatic strobe();
        logic [15:0] sel_rose, sel_fell, cal_rose, cal_fell, hold_rose;
        logic        cal_en_fell, preset_rose, preset_fell, sample_rose;
        logic [15:0] calibrating, hold_allowed;
        real         gap;

        // Pulses shorter than half a clock
        foreach (changes[line]) begin
            if (changes[line] > 1)
                fail($realtime, "pulse width", $sformatf("%s changed %0d times within half a clock",
                                                         line_name(line), changes[line]));
            changes[line] = 0;
        end

        sel_rose    = sel & ~sel_before;
        sel_fell    = ~sel & sel_before;
        cal_rose    = cal & ~cal_before;
        cal_fell    = ~cal & cal_before;
        hold_rose   = hold & ~hold_before;
        cal_en_fell = !cal_en && cal_en_before;
        preset_rose = preset && !preset_before;
        preset_fell = !preset && preset_before;
        sample_rose = sample && !sample_before;

        // Ends of switch phases
        for (int row = 0; row < ROWS; row++) begin
            if (sel_fell[row])
                check_hold_opened(row, "sel", sel_fall[row], sel_rise[row]);
            if (cal_fell[row])
                check_hold_opened(row, "cal", cal_fall[row], cal_rise[row]);
        end
        if (cal_en_fell && calibrating_before >= 0)
            check_hold_opened(calibrating_before, "cal_en", cal_en_fall, cal_en_rise);

        for (int row = 0; row < ROWS; row++) begin
            if (cal_fell[row] && row == window_row)
                end_calibration(row);
            if (sel_fell[row] && row == read_row)
                end_read(row);
        end

        // Preset
        if (preset)
            preset_closed |= hold;
        if (preset_rose)
            fail($realtime, "preset", "preset rose again after the first burst began");
        if (preset_fell) begin
            if (preset_closed != '1)
                fail(preset_fall, "preset", $sformatf("row %s never held during preset", rows_of(~preset_closed)));
            for (int row = 0; row < ROWS; row++)
                if (hold[row])
                    fail(preset_fall, "hold timing", $sformatf("row %0d's hold still closed as preset fell", row));
                else if (preset_fall - hold_fall[row] < SWITCH_GAP_NS - SLACK_NS)
                    fail(preset_fall, "hold timing",
                         $sformatf("row %0d's hold opened %0.3f ns before preset fell, under a clock", row,
                                   preset_fall - hold_fall[row]));
        end

        // Starts of switch phases
        for (int row = 0; row < ROWS; row++)
            if (hold_rose[row] && !preset) begin
                check_hold_closed(row);
                if (row == window_row)
                    window_holds++;
            end

        for (int row = 0; row < ROWS; row++)
            if (sel_rose[row]) begin
                for (int other = 0; other < ROWS; other++) begin
                    if (other == row || sel_fall[other] < sel_rise[other])
                        continue;
                    gap = sel_rise[row] - sel_fall[other];
                    if (gap < 0.0)
                        fail(sel_rise[row], "non-overlap",
                             $sformatf("rows %0d and %0d selected together for %0.3f ns", other, row, -gap));
                    else if (gap < SELECT_GAP_NS - SLACK_NS)
                        fail(sel_rise[row], "non-overlap",
                             $sformatf("row %0d selected %0.3f ns after row %0d was deselected, under half a clock",
                                       row, gap, other));
                end
                if (sel_rise[row] - preset_fall < SWITCH_GAP_NS - SLACK_NS)
                    fail(sel_rise[row], "preset",
                         $sformatf("row %0d selected %0.3f ns after preset fell, under a clock", row,
                                   sel_rise[row] - preset_fall));
                if (!cal[row] && !preset)
                    begin_read(row);
            end

        for (int row = 0; row < ROWS; row++)
            if (cal_rose[row] && !preset)
                begin_calibration(row);

        // Samples
        if (sample_rose) begin
            if (window_row >= 0) begin
                if (!sel[window_row])
                    fail(sample_rise, "readback", $sformatf("sample in row %0d's calibration with the row deselected",
                                                            window_row));
                else if (!cal_en && window_holds == 0)
                    window_uncalibrated++;
                else if (window_holds == 1 && !hold[window_row]) begin
                    window_readbacks++;
                    check_readback(window_row);
                end else if (hold[window_row])
                    fail(sample_rise, "readback", $sformatf("row %0d sampled with its hold closed", window_row));
                else
                    fail(sample_rise, "readback", $sformatf("row %0d sampled after cal_en rose, before its hold closed",
                                                            window_row));
            end else if (read_row >= 0 && sel[read_row])
                read_samples++;
            else
                fail(sample_rise, "frames", $sformatf("sample with row %s selected and none reading", rows_of(sel)));
        end

        // Levels
        calibrating  = sel & cal;
        hold_allowed = preset ? '1 : (calibrating & {ROWS{cal_en}});
        if ($countones(sel) > 1)
            fail($realtime, "non-overlap", $sformatf("rows %s selected together", rows_of(sel)));
        if (selb !== ~sel)
            fail($realtime, "complement", $sformatf("selb equals sel in row %s", rows_of(selb ~^ sel)));
        if ((cal & ~sel) != '0)
            fail($realtime, "row lines", $sformatf("cal high in deselected row %s", rows_of(cal & ~sel)));
        if (cal_en && $countones(calibrating) != 1)
            fail($realtime, "row lines", $sformatf("cal_en high with row %s calibrating", rows_of(calibrating)));
        if ((hold & ~hold_allowed) != '0)
            fail($realtime, "row lines", $sformatf("hold closed outside calibration in row %s",
                                                   rows_of(hold & ~hold_allowed)));
        if (preset && (sel != '0 || cal != '0 || cal_en))
            fail($realtime, "preset", "a row selected or calibrating during preset");

        // pd history
        for (int row = 0; row < ROWS; row++)
            pd_history[history_next * ROWS + row] = column.pd[row];
        history_next = (history_next + 1) % history_depth;
        if (history_filled < history_depth)
            history_filled++;
        strobes++;

        calibrating_before = ($countones(calibrating) == 1) ? $clog2(calibrating) : -1;
        {sel_before, selb_before, cal_before, hold_before} = {sel, selb, cal, hold};
        {cal_en_before, preset_before, sample_before}      = {cal_en, preset, sample};
    endtask

    task automatic report();
        foreach (failures_of[rule])
            if (failures_of[rule] > PRINTED_PER_RULE)
                $fdisplay(STDERR, "%s: %0d failures, the first %0d printed", rule, failures_of[rule],
                          PRINTED_PER_RULE);
        $fdisplay(STDERR, "pd at most %0.2f uV from settled at a readback (row %0d), %0d calibrations closed",
                  1.0e6 * worst_settling, worst_settling_row, windows_closed);
        $display("failures = %0d", failures);
    endtask

    // Strobes up to the second burst's row 1. A run that has not got there after the sequence's
    // length in strobes, a tenth over and two rows more, stops as a failure.
    initial begin
        #(HALF_NS / 2.0);
        window_strobes = 2 * ((readback_cycles >= 4) ? readback_cycles / 4 : 1);
        history_depth  = 3 * window_strobes + 1;
        pd_history     = new[history_depth * ROWS];
        strobe_limit   = longint'(2.2 * (real'(preset_cycles) + real'(recovery_cycles)
                       + (ROWS + 3) * real'(settle_cycles + hold_cycles + readback_cycles + 4)
                       + real'(read_frames) * ROWS * pixel_cycles));
        forever begin
            if (armed)
                strobe();
            if (finished) begin
                if (windows_closed != ROWS + 1)
                    fail($realtime, "run", $sformatf("%0d calibrations closed, where the run makes %0d",
                                                     windows_closed, ROWS + 1));
                report();
                $finish;
            end
            if (strobes > strobe_limit) begin
                fail($realtime, "run",
                     $sformatf("time-out with %0d bursts begun, %0d calibrations closed and %0d row reads since the last burst",
                               bursts, windows_closed, reads));
                report();
                $fatal(1, "sequence_tb: time-out");
            end
            #(HALF_NS);
        end
    end

endmodule
