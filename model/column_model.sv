// Real-number model of the SHOAL column: sixteen logarithmic pixels, the
// calibration amplifier driving the correction line, the stores with their
// hold switches, and the buffer into 2 pF. Parameters are fitted to the
// transistors at one corner by shoal/model_fit.py and arrive as plusargs.
// Every state moves by the exact solution of its own equation over each
// step (pd's on the log law's local slope), so a step much shorter than the
// loop's time constants is enough.

`timescale 1ns / 1ps

module column_model #(
    parameter real STEP_NS = 5.0
) (
    input  logic [15:0] sel,
    input  logic [15:0] cal,
    input  logic [15:0] hold,
    input  logic        cal_en,
    input  logic        preset,
    output real         col,
    output real         out
);

    localparam real LN10   = 2.302585092994046;
    localparam real KELVIN = 273.15;

    // Fitted parameters, SI units
    real vdd;                 // supply (V)
    real vref;                // reference voltage at the amplifier (V)
    real fit_temperature;     // corner temperature of the fit (C)
    real iref;                // reference current (A)
    real store_reference;     // store level of the fit (V)
    real pd_reference;        // pd with iref through the loads, at store_reference (V)
    real pd_per_store;        // pd gain from the store
    real pd_per_decade;       // pd step per decade in weak inversion at iref and the fit temperature (V)
    real slope_rise;          // rise of that step per decade of current, a fraction of it
    real specific_current;    // log loads' specific current, where moderate inversion sets in (A)
    real pd_per_kelvin;       // pd drift at iref (V/K)
    real pd_capacitance;      // pd node behind the photodiode switch (F)
    real calibration_shift;   // pd with cal high less pd_reference (V)
    real dark_current;        // photodiode dark current at the fit temperature (A)
    real dark_octaves_per_kelvin;   // doublings of the dark current per kelvin
    real column_reference;    // column at pd_reference (V)
    real column_per_pd;       // follower gain at pd_reference
    real follower_gain_slope;      // follower gain's change per volt of pd (1/V)
    real follower_gain_curvature;  // and per volt squared (1/V^2)
    real column_tau;          // column settling through the follower (s)
    real amplifier_gain;      // correction per volt of column error
    real amplifier_offset;    // input offset, common to the column (V)
    real amplifier_pole;      // correction line's pole with one store on it (Hz)
    real amplifier_slew;      // correction line's slew with one store on it (V/s)
    real line_per_store;      // correction line's own capacitance over one store's
    real preset_level;        // correction line while preset is high (V)
    real preset_speed;        // tail current while preset is high over the tail otherwise
    real injection;           // store step as its hold switch opens (V)
    real droop_rate;          // store slope after the hold opens, line at the store's level (V/s)
    real droop_per_volt;      // added store slope per volt of line above the store (1/s)
    real droop_octaves_per_kelvin;  // doublings of the droop per kelvin
    real kick_rise;           // pd step as the row's select rises (V)
    real kick_fall;           // pd step as the row's select falls (V)
    real buffer_offset;       // buffer output less column, at column_reference (V)
    real buffer_gain;         // buffer output per volt of column, input device saturated
    real buffer_bend;         // added output at a 0 V column as the input device leaves saturation (V)
    real buffer_bend_width;   // column fall that multiplies that addition by e (V)
    real buffer_tau;          // buffer settling into 2 pF (s)

    // Conditions and the array, set by the bench
    real temperature;
    real photocurrent   [16];
    real pixel_offset   [16];  // mismatch of pd at iref (V)
    real slope_scale    [16];  // mismatch of the log slope

    // Each row's buffer output once its pd settles, for the benches
    real settled_out    [16];

    // States
    real pd             [16];
    real store          [16];
    real vcorr;
    real last_time;
    logic [15:0] sel_before, hold_before;

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("column_model: parameter %s is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    // Parameters from the fit
    initial begin
        vdd               = plusarg("vdd");
        vref              = plusarg("vref");
        fit_temperature   = plusarg("fit_temperature");
        iref              = plusarg("iref");
        store_reference   = plusarg("store_reference");
        pd_reference      = plusarg("pd_reference");
        pd_per_store      = plusarg("pd_per_store");
        pd_per_decade     = plusarg("pd_per_decade");
        slope_rise        = plusarg("slope_rise");
        specific_current  = plusarg("specific_current");
        pd_per_kelvin     = plusarg("pd_per_kelvin");
        pd_capacitance    = plusarg("pd_capacitance");
        calibration_shift = plusarg("calibration_shift");
        dark_current      = plusarg("dark_current");
        dark_octaves_per_kelvin  = plusarg("dark_octaves_per_kelvin");
        column_reference  = plusarg("column_reference");
        column_per_pd     = plusarg("column_per_pd");
        follower_gain_slope     = plusarg("follower_gain_slope");
        follower_gain_curvature = plusarg("follower_gain_curvature");
        column_tau        = plusarg("column_tau");
        amplifier_gain    = plusarg("amplifier_gain");
        amplifier_offset  = plusarg("amplifier_offset");
        amplifier_pole    = plusarg("amplifier_pole");
        amplifier_slew    = plusarg("amplifier_slew");
        line_per_store    = plusarg("line_per_store");
        preset_level      = plusarg("preset_level");
        preset_speed      = plusarg("preset_speed");
        injection         = plusarg("injection");
        droop_rate        = plusarg("droop_rate");
        droop_per_volt    = plusarg("droop_per_volt");
        droop_octaves_per_kelvin = plusarg("droop_octaves_per_kelvin");
        kick_rise         = plusarg("kick_rise");
        kick_fall         = plusarg("kick_fall");
        buffer_offset     = plusarg("buffer_offset");
        buffer_gain       = plusarg("buffer_gain");
        buffer_bend       = plusarg("buffer_bend");
        buffer_bend_width = plusarg("buffer_bend_width");
        buffer_tau        = plusarg("buffer_tau");

        temperature = fit_temperature;
        for (int row = 0; row < 16; row++) begin
            photocurrent[row] = iref;
            pixel_offset[row] = 0.0;
            slope_scale[row]  = 1.0;
        end

        // Preset state: every store on the line, pd settled
        vcorr = preset_level;
        for (int row = 0; row < 16; row++) begin
            store[row] = vcorr;
            pd[row]    = pd_settled(row);
        end
        col         = column_reference;
        out         = buffer_target();
        last_time   = 0.0;
        sel_before  = '0;
        hold_before = hold;
    end

    // Thermal scale of the log slope
    function automatic real thermal_scale();
        return (temperature + KELVIN) / (fit_temperature + KELVIN);
    endfunction

    // Weak-inversion slope at iref, pd volts per e-fold of current
    function automatic real pd_per_efold(input int row);
        return pd_per_decade * slope_scale[row] * thermal_scale() / LN10;
    endfunction

    // EKV inversion level of the log loads, ln(I / Is) in weak inversion and 2 sqrt(I / Is) in strong
    // This is 2 ln(exp(root) - 1), written so that it cannot overflow.
    function automatic real inversion(input real current);
        real root;
        root = $sqrt(current / specific_current);
        return 2.0 * (root + $ln(1.0 - $exp(-root)));
    endfunction

    // pd's fall from its level at iref
    // The weak-inversion slope rises by slope_rise a decade (M1's part of the stack steepens as its
    // source falls), and its integral is the square term.
    function automatic real load_drop(input int row, input real current);
        real efolds;
        efolds = $ln(current / iref);
        return pd_per_efold(row) * (inversion(current) - inversion(iref)
                                    + 0.5 * slope_rise * efolds * efolds / LN10);
    endfunction

    // pd volts per e-fold of current at a current, the law's local slope
    function automatic real local_efold(input int row, input real current);
        real root;
        root = $sqrt(current / specific_current);
        return pd_per_efold(row) * (root / (1.0 - $exp(-root))
                                    + slope_rise * $ln(current / iref) / LN10);
    endfunction

    // Photocurrent with the dark current
    function automatic real lit_current(input real light);
        return light
             + dark_current * $pow(2.0, dark_octaves_per_kelvin * (temperature - fit_temperature));
    endfunction

    // Current through the log load
    function automatic real pixel_current(input int row);
        if (cal[row])
            return iref;
        return lit_current(photocurrent[row]);
    endfunction

    // Log law
    function automatic real pd_law(input int row, input real current, input logic calibrating);
        real level;
        level = pd_reference + pixel_offset[row]
              + pd_per_store * (store[row] - store_reference)
              - load_drop(row, current)
              + pd_per_kelvin * (temperature - fit_temperature);
        if (calibrating)
            level = level + calibration_shift;
        return level;
    endfunction

    function automatic real pd_settled(input int row);
        return pd_law(row, pixel_current(row), cal[row]);
    endfunction

    // Follower onto the column
    // The follower's gain moves along pd, from 0.84 at 0.7 V to 0.86 at 1.3 V at tt, so the column
    // is the integral of a gain quadratic in pd.
    function automatic real follower(input real pd_level);
        real offset;
        offset = pd_level - pd_reference;
        return column_reference + offset * (column_per_pd + offset * (follower_gain_slope / 2.0
                                            + offset * follower_gain_curvature / 3.0));
    endfunction

    function automatic real column_of(input int row);
        return follower(pd[row]);
    endfunction

    // Selected row, or -1
    function automatic int selected_row();
        int found;
        found = -1;
        for (int row = 0; row < 16; row++)
            if (sel[row]) found = row;
        return found;
    endfunction

    // Stores on the correction line
    function automatic int stores_on_line();
        int count;
        count = (!cal_en && !preset) ? 1 : 0;  // reference pixel's
        for (int row = 0; row < 16; row++)
            if (hold[row]) count++;
        return count;
    endfunction

    // Correction line: the input pair's current, limited by its tail, into the line with its
    // output conductance; pole and slew scale with the stores that the line carries.
    function automatic real line_after(input real input_error, input real step, input real speed);
        real scale, pole, slew, drive, level;
        scale = (line_per_store + 1.0) / (line_per_store + stores_on_line());
        pole  = 2.0 * 3.141592653589793 * amplifier_pole * scale;
        slew  = amplifier_slew * scale * speed;
        drive = pole * amplifier_gain * input_error;
        level = vcorr + (slew * $tanh(drive / slew) - pole * (vcorr - store_reference)) * step;
        if (level > vdd) level = vdd;
        if (level < 0.0) level = 0.0;
        return level;
    endfunction

    // Column of the reference pixel, a nominal pixel at iref on the line
    function automatic real reference_column();
        return follower(pd_reference + calibration_shift
                        + pd_per_store * (vcorr - store_reference)
                        + pd_per_kelvin * (temperature - fit_temperature));
    endfunction

    // Buffer's level shift
    // As the column falls, the input device's Vsd (out less x) shrinks, and the Vsg that it needs
    // for its current grows as it leaves saturation.
    function automatic real buffer_of(input real column);
        return column_reference + buffer_offset + buffer_gain * (column - column_reference)
             + buffer_bend * ($exp(-column / buffer_bend_width)
                              - $exp(-column_reference / buffer_bend_width));
    endfunction

    function automatic real buffer_target();
        return buffer_of(col);
    endfunction

    // Buffer output of a row settled in read mode at a light level, on its present store
    function automatic real reading_at(input int row, input real light);
        return buffer_of(follower(pd_law(row, lit_current(light), 1'b0)));
    endfunction

    // Relaxation toward a target over one step
    function automatic real relax(input real value, input real target, input real step, input real tau);
        return target + (value - target) * $exp(-step / tau);
    endfunction

    // Log-load relaxation on the law's local slope Vn at the settled current: with
    // y = exp((pd - settled) / Vn), dy/dt = I (1 - y) / (C Vn)
    function automatic real pd_after(input int row, input real step);
        real settled, efold, y;
        settled = pd_settled(row);
        efold   = local_efold(row, pixel_current(row));
        y = $exp((pd[row] - settled) / efold);
        y = 1.0 + (y - 1.0) * $exp(-step * pixel_current(row) / (pd_capacitance * efold));
        return settled + efold * $ln(y);
    endfunction

    // Advance every state to now
    task automatic advance();
        real now, step, droop;
        int  row_selected;
        now  = $realtime * 1.0e-9;
        step = now - last_time;
        if (step <= 0.0) return;
        last_time = now;

        row_selected = selected_row();

        // Correction line
        // Preset closes the amplifier on the preset level with its tail at full strength.
        if (preset)
            vcorr = line_after((preset_level - vcorr) / amplifier_gain, step, preset_speed);
        else if (cal_en)
            vcorr = line_after(vref + amplifier_offset - col, step, 1.0);
        else
            vcorr = line_after(vref + amplifier_offset - reference_column(), step, 1.0);

        // Stores, closed or drooping
        droop = $pow(2.0, droop_octaves_per_kelvin * (temperature - fit_temperature));
        for (int row = 0; row < 16; row++) begin
            if (hold[row])
                store[row] = vcorr;
            else
                store[row] = store[row]
                           + droop * (droop_rate + droop_per_volt * (vcorr - store[row])) * step;
        end

        // Photodiode nodes
        for (int row = 0; row < 16; row++) begin
            pd[row] = pd_after(row, step);
            settled_out[row] = buffer_of(follower(pd_settled(row)));
        end

        // Column and buffer
        if (row_selected >= 0)
            col = relax(col, column_of(row_selected), step, column_tau);
        else
            col = relax(col, 0.0, step, column_tau);
        out = relax(out, buffer_target(), step, buffer_tau);
    endtask

    // Time steps
    always #(STEP_NS) advance();

    // Switch edges: charge sharing and charge steps on the stores and pd
    always @(sel or hold or cal or cal_en or preset) begin
        advance();
        for (int row = 0; row < 16; row++) begin
            if (!hold_before[row] && hold[row])
                vcorr = (line_per_store * vcorr + store[row]) / (line_per_store + 1.0);
            if (hold_before[row] && !hold[row])
                store[row] = store[row] + injection;
            if (!sel_before[row] && sel[row])
                pd[row] = pd[row] + kick_rise;
            if (sel_before[row] && !sel[row])
                pd[row] = pd[row] + kick_fall;
        end
        sel_before  = sel;
        hold_before = hold;
    end

endmodule
