// Row sequencer of the SHOAL column. After reset it presets every store,
// then calibrates rows 0 to 15 one after another, waits for the pixel nodes
// to recover, reads all rows at 8 MHz for a number of frames, and returns to
// calibration. A calibrated row is read back on the reference current once its
// output has settled on the held correction. Every output is a register or, for
// sel, two registers that never change on the same edge, so no glitch escapes.

`timescale 1ns / 1ps

module sequencer #(
    parameter int PRESET_CYCLES   = 6400,
    parameter int SETTLE_CYCLES   = 1920,
    parameter int HOLD_CYCLES     = 2560,
    parameter int READBACK_CYCLES = 1280,
    parameter int RECOVERY_CYCLES = 320000,
    parameter int READ_FRAMES     = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] sel,
    output logic [15:0] selb,
    output logic [15:0] cal,
    output logic [15:0] hold,
    output logic        cal_en,
    output logic        preset,
    output logic        sample
);

    // Calibration of one row, as values of the cycle counter
    localparam int SELECT_START   = 1;
    localparam int FIRST_SAMPLE   = SELECT_START + SETTLE_CYCLES;
    localparam int ENABLE_START   = FIRST_SAMPLE + 1;
    localparam int HOLD_START     = ENABLE_START + 1;
    localparam int HOLD_END       = HOLD_START + HOLD_CYCLES;
    localparam int SECOND_SAMPLE  = HOLD_END + READBACK_CYCLES;
    localparam int CAL_ROW_CYCLES = SECOND_SAMPLE + 1;

    localparam int PIXEL_CYCLES = 8;

    localparam int LONGEST = (PRESET_CYCLES + 1 > CAL_ROW_CYCLES)
                           ? ((PRESET_CYCLES + 1 > RECOVERY_CYCLES) ? PRESET_CYCLES + 1 : RECOVERY_CYCLES)
                           : ((CAL_ROW_CYCLES > RECOVERY_CYCLES) ? CAL_ROW_CYCLES : RECOVERY_CYCLES);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam int FRAME_BITS = (READ_FRAMES > 1) ? $clog2(READ_FRAMES) : 1;

    if (PRESET_CYCLES < 1 || SETTLE_CYCLES < 1 || HOLD_CYCLES < 1 || READBACK_CYCLES < 1
        || RECOVERY_CYCLES < 1 || READ_FRAMES < 1) begin : check_parameters
        $error("sequencer: every cycle count and READ_FRAMES must be at least 1");
    end

    typedef enum logic [1:0] {
        PRESETTING,
        CALIBRATING,
        RECOVERING,
        READING
    } phase_t;

    phase_t                phase, next_phase;
    logic [COUNT_BITS-1:0] count, next_count;
    logic [3:0]            row, next_row;
    logic [FRAME_BITS-1:0] frame, next_frame;

    logic [15:0] select_rise;
    logic [15:0] select_cut;
    logic [15:0] row_bit;

    // Phase, cycle, row and frame
    always_comb begin
        next_phase = phase;
        next_count = count + 1'b1;
        next_row   = row;
        next_frame = frame;

        case (phase)
            PRESETTING:
                if (count == COUNT_BITS'(PRESET_CYCLES)) begin
                    next_phase = CALIBRATING;
                    next_count = '0;
                    next_row   = '0;
                end

            CALIBRATING:
                if (count == COUNT_BITS'(CAL_ROW_CYCLES - 1)) begin
                    next_count = '0;
                    next_row   = row + 1'b1;
                    if (row == 4'd15)
                        next_phase = RECOVERING;
                end

            RECOVERING:
                if (count == COUNT_BITS'(RECOVERY_CYCLES - 1)) begin
                    next_phase = READING;
                    next_count = '0;
                    next_row   = '0;
                    next_frame = '0;
                end

            READING:
                if (count == COUNT_BITS'(PIXEL_CYCLES - 1)) begin
                    next_count = '0;
                    next_row   = row + 1'b1;
                    if (row == 4'd15) begin
                        next_frame = frame + 1'b1;
                        if (frame == FRAME_BITS'(READ_FRAMES - 1))
                            next_phase = CALIBRATING;
                    end
                end

            default: begin
                next_phase = PRESETTING;
                next_count = '0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= PRESETTING;
            count <= '0;
            row   <= '0;
            frame <= '0;
        end else begin
            phase <= next_phase;
            count <= next_count;
            row   <= next_row;
            frame <= next_frame;
        end
    end

    // Registered switch lines, decoded from the next cycle
    assign row_bit = 16'b1 << next_row;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            select_rise <= '0;
            cal         <= '0;
            hold        <= '1;
            cal_en      <= 1'b0;
            preset      <= 1'b1;
            sample      <= 1'b0;
        end else begin
            select_rise <= '0;
            cal         <= '0;
            hold        <= '0;
            cal_en      <= 1'b0;
            preset      <= 1'b0;
            sample      <= 1'b0;

            case (next_phase)
                PRESETTING: begin
                    preset <= 1'b1;
                    if (next_count < COUNT_BITS'(PRESET_CYCLES))
                        hold <= '1;
                end

                CALIBRATING: begin
                    if (next_count >= COUNT_BITS'(SELECT_START)) begin
                        select_rise <= row_bit;
                        cal         <= row_bit;
                    end
                    if (next_count >= COUNT_BITS'(ENABLE_START))
                        cal_en <= 1'b1;
                    if (next_count >= COUNT_BITS'(HOLD_START) && next_count < COUNT_BITS'(HOLD_END))
                        hold <= row_bit;
                    if (next_count == COUNT_BITS'(FIRST_SAMPLE) || next_count == COUNT_BITS'(SECOND_SAMPLE))
                        sample <= 1'b1;
                end

                READING: begin
                    select_rise <= row_bit;
                    if (next_count == COUNT_BITS'(PIXEL_CYCLES - 1))
                        sample <= 1'b1;
                end

                default: ;
            endcase
        end
    end

    // A read row is deselected half a clock after its sample, on the falling
    // edge, so the sample never meets the deselect edge and the next row still
    // rises on a clock edge. This is the only falling-edge register.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            select_cut <= '0;
        else if (phase == READING && sample)
            select_cut <= select_rise;
        else
            select_cut <= '0;
    end

    assign sel  = select_rise & ~select_cut;
    assign selb = ~sel;

endmodule
