// =============================================================================
// olomark_trim.sv      Monitor-driven offset trim and trim sweep
// =============================================================================

module olomark_trim #(
    parameter int SETTLE        = 512,
    parameter int SWEEP_SETTLE  = 256,
    parameter int TIMEOUT       = 20000,
    parameter int MEASURED_MOVE = 16,
    parameter int SWEEP_LIMIT   = 1600
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               start,
    input  logic               sweep_start,
    input  logic               cancel,
    input  logic               override_en,
    input  logic        [6:0]  override_code,
    input  logic               tmon_busy,
    input  logic               tmon_valid,
    input  logic signed [15:0] tmon_reading,
    input  logic        [3:0]  tmon_flags,
    output logic               tmon_start,
    output logic        [6:0]  trim,
    output logic               done,
    output logic               cal_done,
    output logic               cal_fail,
    output logic               monitor_timeout,
    output logic        [3:0]  monitor_flags,
    output logic               sweep_active,
    output logic               sweep_stopped,
    output logic        [9:0]  step_used,
    output logic        [6:0]  point_code,
    output logic        [7:0]  reading_count
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    // Steps in 1/16 reading LSB a code (256 is 4 ps)
    localparam logic [9:0] STEP_NOMINAL = 10'd256;
    localparam logic [9:0] STEP_LOW     = 10'd128;
    localparam logic [9:0] STEP_HIGH    = 10'd384;

    localparam logic signed [13:0] CODE_MIN = -14'sd64;
    localparam logic signed [13:0] CODE_MAX = 14'sd63;
    localparam logic signed [15:0] LIMIT    = 16'(SWEEP_LIMIT);

    typedef enum logic [3:0] {
        IDLE,
        WAIT_MONITOR,
        MEASURE_START,
        MEASURE_WAIT,
        FIRST_MOVE,
        SETTLE_WAIT,
        STEP_SELECT,
        STEP_START,
        STEP_WAIT,
        MOVE_START,
        MOVE_WAIT,
        SWEEP_NEXT,
        RESTORE,
        FINISH
    } state_t;

    typedef enum logic [1:0] {
        PASS_FIRST,
        PASS_SECOND,
        PASS_SWEEP
    } pass_t;

    state_t             state;
    pass_t              pass;
    logic        [14:0] timer;
    logic signed [15:0] first_reading;
    logic signed [15:0] second_reading;
    logic signed [7:0]  first_move;
    logic        [6:0]  saved;

    // -------------------------------------------------------------------------
    // Rounded division
    // -------------------------------------------------------------------------
    // round(a / b) as floor((2|a| + |b|) / 2|b|), one bit a clock
    logic signed [20:0] divide_a;
    logic signed [10:0] divide_b;
    logic               dividing;
    logic        [4:0]  divide_bit;
    logic        [21:0] dividend;
    logic        [10:0] divisor;
    logic        [10:0] remainder;
    logic        [21:0] quotient;
    logic               quotient_negative;

    logic        [20:0] magnitude_a;
    logic        [9:0]  magnitude_b;
    logic        [11:0] remainder_shift;
    logic signed [13:0] signed_quotient;
    logic        [9:0]  step_clamped;

    always_comb begin
        magnitude_a     = divide_a[20] ? 21'(-divide_a) : 21'(divide_a);
        magnitude_b     = divide_b[10] ? 10'(-divide_b) : 10'(divide_b);
        remainder_shift = {remainder, dividend[divide_bit]};
        signed_quotient = quotient_negative ? -$signed({1'b0, quotient[12:0]}) : $signed({1'b0, quotient[12:0]});

        if (quotient_negative || quotient < 22'(STEP_LOW)) step_clamped = STEP_LOW;
        else if (quotient > 22'(STEP_HIGH))               step_clamped = STEP_HIGH;
        else                                              step_clamped = quotient[9:0];
    end

    // -------------------------------------------------------------------------
    // Moves
    // -------------------------------------------------------------------------
    logic signed [12:0] first_round;
    logic signed [13:0] first_target;
    logic signed [13:0] second_target;
    logic        [6:0]  first_code;
    logic signed [16:0] reading_change;
    logic               first_large;

    function automatic logic [6:0] clamp_code(input logic signed [13:0] value);
        if (value > CODE_MAX)      return 7'h3f;
        else if (value < CODE_MIN) return 7'h40;
        else                       return value[6:0];
    endfunction

    always_comb begin
        first_round    = 13'((17'(tmon_reading) + 17'sd8) >>> 4);
        first_target   = 14'($signed(trim)) + 14'(first_round);
        first_code     = clamp_code(first_target);
        second_target  = 14'($signed(trim)) + signed_quotient;
        reading_change = 17'(first_reading) - 17'(second_reading);
        first_large    = first_move >= 8'(MEASURED_MOVE) || first_move <= -8'(MEASURED_MOVE);
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            pass              <= PASS_FIRST;
            timer             <= '0;
            first_reading     <= '0;
            second_reading    <= '0;
            first_move        <= '0;
            saved             <= '0;
            divide_a          <= '0;
            divide_b          <= '0;
            dividing          <= 1'b0;
            divide_bit        <= '0;
            dividend          <= '0;
            divisor           <= '0;
            remainder         <= '0;
            quotient          <= '0;
            quotient_negative <= 1'b0;
            tmon_start        <= 1'b0;
            trim              <= '0;
            done              <= 1'b0;
            cal_done          <= 1'b0;
            cal_fail          <= 1'b0;
            monitor_timeout   <= 1'b0;
            monitor_flags     <= '0;
            sweep_active      <= 1'b0;
            sweep_stopped     <= 1'b0;
            step_used         <= STEP_NOMINAL;
            point_code        <= '0;
            reading_count     <= '0;
        end else begin
            done       <= 1'b0;
            tmon_start <= 1'b0;

            if (clear) begin
                cal_done        <= 1'b0;
                cal_fail        <= 1'b0;
                monitor_timeout <= 1'b0;
                monitor_flags   <= '0;
                sweep_stopped   <= 1'b0;
                step_used       <= STEP_NOMINAL;
            end

            if (dividing) begin
                if (remainder_shift >= {1'b0, divisor}) begin
                    remainder            <= 11'(remainder_shift - {1'b0, divisor});
                    quotient[divide_bit] <= 1'b1;
                end else begin
                    remainder <= remainder_shift[10:0];
                end
                if (divide_bit == 5'd0) dividing <= 1'b0;
                else                    divide_bit <= divide_bit - 5'd1;
            end

            if (cancel) begin
                if (sweep_active) trim <= saved;
                state        <= IDLE;
                dividing     <= 1'b0;
                sweep_active <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (override_en) trim <= override_code;
                        if (start) begin
                            pass  <= PASS_FIRST;
                            if (override_en) state <= FINISH;
                            else             state <= WAIT_MONITOR;
                        end else if (sweep_start && override_en) begin
                            pass  <= PASS_FIRST;
                            state <= FINISH;
                        end else if (sweep_start) begin
                            pass          <= PASS_SWEEP;
                            sweep_active  <= 1'b1;
                            sweep_stopped <= 1'b0;
                            saved         <= trim;
                            trim          <= 7'h40;
                            timer         <= 15'(SWEEP_SETTLE - 1);
                            state         <= SETTLE_WAIT;
                        end
                    end

                    // Cancelled reading still running
                    WAIT_MONITOR: begin
                        if (!tmon_busy) state <= MEASURE_START;
                    end

                    MEASURE_START: begin
                        tmon_start <= 1'b1;
                        timer      <= 15'(TIMEOUT - 1);
                        state      <= MEASURE_WAIT;
                    end

                    // Skip the clock of start, in which valid still shows the
                    // last reading.
                    MEASURE_WAIT: begin
                        if (tmon_valid && !tmon_start) begin
                            reading_count <= reading_count + 8'd1;
                            point_code    <= trim;
                            if (tmon_flags != 4'd0) begin
                                monitor_flags <= monitor_flags | tmon_flags;
                                state         <= FINISH;
                                if (pass == PASS_SWEEP) begin
                                    trim  <= saved;
                                    timer <= 15'(SWEEP_SETTLE - 1);
                                    state <= RESTORE;
                                end
                            end else if (pass == PASS_FIRST) begin
                                first_reading <= tmon_reading;
                                state         <= FIRST_MOVE;
                            end else if (pass == PASS_SECOND) begin
                                second_reading <= tmon_reading;
                                state          <= STEP_SELECT;
                            end else if (tmon_reading > LIMIT || tmon_reading < -LIMIT) begin
                                sweep_stopped <= 1'b1;
                                trim          <= saved;
                                timer         <= 15'(SWEEP_SETTLE - 1);
                                state         <= RESTORE;
                            end else begin
                                state <= SWEEP_NEXT;
                            end
                        end else if (timer == 15'd0) begin
                            monitor_timeout <= 1'b1;
                            state           <= FINISH;
                            if (pass != PASS_SWEEP) begin
                                cal_fail <= 1'b1;
                            end else begin
                                trim  <= saved;
                                timer <= 15'(SWEEP_SETTLE - 1);
                                state <= RESTORE;
                            end
                        end else begin
                            timer <= timer - 15'd1;
                        end
                    end

                    // First move
                    FIRST_MOVE: begin
                        trim       <= first_code;
                        first_move <= 8'($signed(first_code)) - 8'($signed(trim));
                        if (first_target > CODE_MAX || first_target < CODE_MIN) begin
                            cal_fail <= 1'b1;
                            state    <= FINISH;
                        end else begin
                            pass  <= PASS_SECOND;
                            timer <= 15'(SETTLE - 1);
                            state <= SETTLE_WAIT;
                        end
                    end

                    SETTLE_WAIT: begin
                        if (timer == 15'd0) state <= MEASURE_START;
                        else                timer <= timer - 15'd1;
                    end

                    // Step choice
                    STEP_SELECT: begin
                        if (first_large) begin
                            divide_a <= 21'(reading_change) <<< 4;
                            divide_b <= 11'(first_move);
                            state    <= STEP_START;
                        end else begin
                            step_used <= STEP_NOMINAL;
                            divide_a  <= 21'(second_reading) <<< 4;
                            divide_b  <= 11'(STEP_NOMINAL);
                            state     <= MOVE_START;
                        end
                    end

                    STEP_START, MOVE_START: begin
                        dividing          <= 1'b1;
                        divide_bit        <= 5'd21;
                        remainder         <= '0;
                        quotient          <= '0;
                        quotient_negative <= divide_a[20] ^ divide_b[10];
                        dividend          <= {magnitude_a, 1'b0} + 22'(magnitude_b);
                        divisor           <= {magnitude_b, 1'b0};
                        if (state == STEP_START) state <= STEP_WAIT;
                        else                     state <= MOVE_WAIT;
                    end

                    // Measured step, clamped
                    STEP_WAIT: begin
                        if (!dividing) begin
                            step_used <= step_clamped;
                            divide_a  <= 21'(second_reading) <<< 4;
                            divide_b  <= 11'(step_clamped);
                            state     <= MOVE_START;
                        end
                    end

                    MOVE_WAIT: begin
                        if (!dividing) begin
                            trim <= clamp_code(second_target);
                            if (second_target > CODE_MAX || second_target < CODE_MIN) cal_fail <= 1'b1;
                            else                                                       cal_done <= 1'b1;
                            state <= FINISH;
                        end
                    end

                    SWEEP_NEXT: begin
                        if (trim == 7'h3f) begin
                            trim  <= saved;
                            timer <= 15'(SWEEP_SETTLE - 1);
                            state <= RESTORE;
                        end else begin
                            trim  <= trim + 7'd1;
                            timer <= 15'(SWEEP_SETTLE - 1);
                            state <= SETTLE_WAIT;
                        end
                    end

                    // Sweep mode is kept while the loop settles back, so that
                    // loss of lock stays suspended.
                    RESTORE: begin
                        if (timer == 15'd0) state <= FINISH;
                        else                timer <= timer - 15'd1;
                    end

                    FINISH: begin
                        if (pass == PASS_SWEEP) trim <= saved;
                        sweep_active <= 1'b0;
                        done         <= 1'b1;
                        state        <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
