// =============================================================================
// olomark_tmon.sv      Time-monitor reading with triangular window
// =============================================================================

module olomark_tmon (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               strobe,
    input  logic               stream_bit,
    output logic               zero,
    output logic               swap,
    output logic               preset,
    output logic               busy,
    output logic               valid,
    output logic signed [15:0] reading,
    output logic        [3:0]  flags
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam int PRESET_SLOTS = 4;
    localparam int SETTLE_SLOTS = 2;
    localparam int RUN_LIMIT    = 4;

    localparam logic signed [22:0] MID_COUNT  = 23'sd1048576;
    localparam logic signed [22:0] ZERO_LIMIT = 23'sd419430;

    localparam int FLAG_RUN       = 0;
    localparam int FLAG_ZERO      = 1;
    localparam int FLAG_STROBE    = 2;
    localparam int FLAG_SATURATED = 3;

    typedef enum logic [2:0] {
        IDLE,
        PRESET,
        SETTLE,
        COUNT,
        DONE
    } state_t;

    state_t             state;
    logic               phase;
    logic         [2:0] slots;
    logic        [11:0] cycle;
    logic               seen;
    logic               strobe_last;
    logic         [1:0] run;
    logic               last_bit;
    logic signed [22:0] total;

    // -------------------------------------------------------------------------
    // Bit intake
    // -------------------------------------------------------------------------
    // A strobe is its sampled rising edge. A two-clock slot with no strobe
    // takes a 0 bit and sets the strobe flag, so a dead monitor still ends.
    logic               strobe_edge;
    logic               missing;
    logic               take;
    logic               value;
    logic        [11:0] weight;
    logic signed [22:0] total_next;
    logic signed [22:0] zero_offset;
    logic signed [33:0] scaled;

    always_comb begin
        strobe_edge = strobe && !strobe_last;
        missing     = (state == COUNT) && phase && !seen && !strobe_edge;
        take        = (state == COUNT) && (strobe_edge || missing);
        value       = strobe_edge && stream_bit;

        // Triangle restarted at the swap
        weight = cycle[10] ? (12'd2048 - {1'b0, cycle[10:0]}) : {1'b0, cycle[10:0]};

        total_next = total;
        if (take && value) begin
            if (zero) total_next = total - $signed({11'd0, weight});
            else      total_next = total + $signed({11'd0, weight});
        end

        // Zero sum is -total at the end of the zero reading
        zero_offset = -total_next - MID_COUNT;

        // 10 ns x density in quarter ps, rounded
        scaled = ($signed({{11{total[22]}}, total}) * 34'sd625 + 34'sd16384) >>> 15;
    end

    // -------------------------------------------------------------------------
    // Sequencer and accumulator
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= 1'b0;
            slots       <= '0;
            cycle       <= '0;
            seen        <= 1'b0;
            strobe_last <= 1'b0;
            run         <= '0;
            last_bit    <= 1'b0;
            total       <= '0;
            zero        <= 1'b0;
            swap        <= 1'b0;
            preset      <= 1'b1;
            busy        <= 1'b0;
            valid       <= 1'b0;
            reading     <= '0;
            flags       <= '0;
        end else begin
            strobe_last <= strobe;
            phase       <= !phase;

            case (state)
                IDLE: begin
                    if (start) begin
                        state  <= PRESET;
                        phase  <= 1'b0;
                        slots  <= '0;
                        total  <= '0;
                        zero   <= 1'b1;
                        swap   <= 1'b0;
                        preset <= 1'b1;
                        busy   <= 1'b1;
                        valid  <= 1'b0;
                        flags  <= '0;
                    end
                end

                PRESET: begin
                    if (phase) begin
                        slots <= slots + 3'd1;
                        if (slots == 3'(PRESET_SLOTS - 1)) begin
                            state  <= SETTLE;
                            slots  <= '0;
                            preset <= 1'b0;
                        end
                    end
                end

                // Bits of the first slots after preset may still come from
                // preset cycles in the monitor, so they are dropped.
                SETTLE: begin
                    if (phase) begin
                        slots <= slots + 3'd1;
                        if (slots == 3'(SETTLE_SLOTS - 1)) begin
                            state <= COUNT;
                            slots <= '0;
                            cycle <= '0;
                            seen  <= 1'b0;
                        end
                    end
                end

                COUNT: begin
                    seen <= phase ? 1'b0 : (seen || strobe_edge);

                    if (take) begin
                        total <= total_next;
                        cycle <= cycle + 12'd1;

                        if (missing) flags[FLAG_STROBE] <= 1'b1;

                        // The run count restarts at the swap, where the
                        // comparator offset changes sides and a healthy
                        // stream may show one extra equal bit.
                        last_bit <= value;
                        if (cycle[10:0] == 11'd0 || value != last_bit) begin
                            run <= 2'd1;
                        end else if (run == 2'(RUN_LIMIT - 1)) begin
                            flags[FLAG_RUN] <= 1'b1;
                        end else begin
                            run <= run + 2'd1;
                        end

                        if (cycle == 12'd2047) swap <= 1'b1;

                        if (cycle == 12'd4095) begin
                            swap   <= 1'b0;
                            preset <= 1'b1;
                            if (zero) begin
                                state <= PRESET;
                                zero  <= 1'b0;
                                slots <= '0;
                                if (zero_offset > ZERO_LIMIT || zero_offset < -ZERO_LIMIT)
                                    flags[FLAG_ZERO] <= 1'b1;
                            end else begin
                                state <= DONE;
                            end
                        end
                    end
                end

                DONE: begin
                    state <= IDLE;
                    busy  <= 1'b0;
                    valid <= 1'b1;
                    if (scaled > 34'sd32767) begin
                        reading               <= 16'sh7fff;
                        flags[FLAG_SATURATED] <= 1'b1;
                    end else if (scaled < -34'sd32768) begin
                        reading               <= 16'sh8000;
                        flags[FLAG_SATURATED] <= 1'b1;
                    end else begin
                        reading <= scaled[15:0];
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
