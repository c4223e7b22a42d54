// =============================================================================
// olomark_band.sv      Band search, confirming count and gain count
// =============================================================================

module olomark_band #(
    parameter int SEARCH_WINDOW = 32,
    parameter int SEARCH_SETTLE = 8,
    parameter int RANGE_LIMIT   = 4,
    parameter int GAIN_WINDOW   = 192,
    parameter int GAIN_SETTLE   = 25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       start,
    input  logic       cancel,
    input  logic       band_override,
    input  logic [5:0] band_value,
    input  logic [3:0] icp_nominal,
    input  logic [9:0] gain_reference,
    output logic       done,
    output logic [5:0] band,
    output logic       hold_up,
    output logic       hold_down,
    output logic [3:0] icp,
    output logic       out_of_range,
    output logic       gain_error,
    output logic [9:0] gain_count,
    output logic [9:0] fb_edges
);

    // -------------------------------------------------------------------------
    // Feedback-domain edge counters
    // -------------------------------------------------------------------------
    // Each edge of fb has its own counter with a Gray copy. The reference
    // domain samples the Gray words through two flops, which is safe at any
    // fb rate because one bit of a word changes at an edge.
    logic [1:0] fb_reset;
    logic       fb_rst_n;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) fb_reset <= '0;
        else        fb_reset <= {fb_reset[0], 1'b1};
    end
    assign fb_rst_n = fb_reset[1];

    logic [9:0] rise_binary_fb, rise_gray_fb, rise_next;
    logic [9:0] fall_binary_fb, fall_gray_fb, fall_next;

    assign rise_next = rise_binary_fb + 10'd1;
    assign fall_next = fall_binary_fb + 10'd1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            rise_binary_fb <= '0;
            rise_gray_fb   <= '0;
        end else begin
            rise_binary_fb <= rise_next;
            rise_gray_fb   <= rise_next ^ (rise_next >> 1);
        end
    end

    always_ff @(negedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fall_binary_fb <= '0;
            fall_gray_fb   <= '0;
        end else begin
            fall_binary_fb <= fall_next;
            fall_gray_fb   <= fall_next ^ (fall_next >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Crossing into the reference domain
    // -------------------------------------------------------------------------
    logic [9:0] rise_meta, rise_sync, rise_count;
    logic [9:0] fall_meta, fall_sync, fall_count;

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] value;
        value[9] = gray[9];
        for (int i = 8; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta  <= '0;
            rise_sync  <= '0;
            rise_count <= '0;
            fall_meta  <= '0;
            fall_sync  <= '0;
            fall_count <= '0;
        end else begin
            rise_meta  <= rise_gray_fb;
            rise_sync  <= rise_meta;
            rise_count <= gray_to_binary(rise_sync);
            fall_meta  <= fall_gray_fb;
            fall_sync  <= fall_meta;
            fall_count <= gray_to_binary(fall_sync);
        end
    end

    assign fb_edges = rise_count;

    // -------------------------------------------------------------------------
    // Search control
    // -------------------------------------------------------------------------
    localparam logic [9:0] TARGET = 10'(SEARCH_WINDOW);

    typedef enum logic [3:0] {
        IDLE,
        SEARCH,
        CONFIRM_LOW,
        CONFIRM_HIGH,
        GAIN_DOWN,
        GAIN_UP,
        SCALE,
        FINISH
    } step_t;

    step_t      step;
    logic       counting;
    logic [7:0] timer;
    logic [2:0] bit_index;
    logic [5:0] chosen;
    logic [9:0] rise_start, fall_start;
    logic [9:0] low_count;
    logic [9:0] down_count;

    // Icp scaling
    logic [14:0] scale_target;
    logic [15:0] scale_sum;
    logic [3:0]  scale_code;

    logic [9:0] window_rise, window_both;
    logic [9:0] low_error, window_error;
    logic [10:0] gain_difference;

    function automatic logic [9:0] distance(input logic [9:0] count);
        return (count >= TARGET) ? count - TARGET : TARGET - count;
    endfunction

    always_comb begin
        window_rise     = rise_count - rise_start;
        window_both     = window_rise + (fall_count - fall_start);
        low_error       = distance(low_count);
        window_error    = distance(window_rise);
        gain_difference = {1'b0, window_both} - {1'b0, down_count};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            counting      <= 1'b0;
            timer         <= '0;
            bit_index     <= '0;
            chosen        <= '0;
            rise_start    <= '0;
            fall_start    <= '0;
            low_count     <= '0;
            down_count    <= '0;
            scale_target  <= '0;
            scale_sum     <= '0;
            scale_code    <= '0;
            done          <= 1'b0;
            band          <= 6'd32;
            hold_up       <= 1'b0;
            hold_down     <= 1'b0;
            icp           <= 4'd9;
            out_of_range  <= 1'b0;
            gain_error    <= 1'b0;
            gain_count    <= '0;
        end else begin
            done <= 1'b0;

            // Settle and count
            if (step != IDLE && step != SCALE && step != FINISH) begin
                if (timer != 8'd0) begin
                    timer <= timer - 8'd1;
                end else if (!counting) begin
                    counting   <= 1'b1;
                    rise_start <= rise_count;
                    fall_start <= fall_count;
                    timer      <= (step == GAIN_DOWN || step == GAIN_UP)
                                  ? 8'(GAIN_WINDOW - 1) : 8'(SEARCH_WINDOW - 1);
                end
            end

            if (cancel) begin
                step         <= IDLE;
                counting     <= 1'b0;
                hold_up      <= 1'b0;
                hold_down    <= 1'b0;
                out_of_range <= 1'b0;
                gain_error   <= 1'b0;
            end else case (step)
                IDLE: begin
                    if (start) begin
                        out_of_range <= 1'b0;
                        gain_error   <= 1'b0;
                        counting     <= 1'b0;
                        timer        <= 8'(SEARCH_SETTLE - 1);
                        if (band_override) begin
                            chosen    <= band_value;
                            band      <= band_value;
                            hold_down <= 1'b1;
                            timer     <= 8'(GAIN_SETTLE - 1);
                            step      <= GAIN_DOWN;
                        end else begin
                            chosen    <= '0;
                            band      <= 6'd32;
                            bit_index <= 3'd5;
                            step      <= SEARCH;
                        end
                    end
                end

                // Binary search
                SEARCH: begin
                    if (counting && timer == 8'd0) begin
                        counting <= 1'b0;
                        timer    <= 8'(SEARCH_SETTLE - 1);
                        if (window_rise <= TARGET) chosen <= band;
                        if (bit_index == 3'd0) begin
                            band <= (window_rise <= TARGET) ? band : chosen;
                            step <= CONFIRM_LOW;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            band      <= ((window_rise <= TARGET) ? band : chosen)
                                         | (6'd1 << (bit_index - 3'd1));
                        end
                    end
                end

                // Confirming counts
                CONFIRM_LOW: begin
                    if (counting && timer == 8'd0) begin
                        counting  <= 1'b0;
                        low_count <= window_rise;
                        timer     <= 8'(SEARCH_SETTLE - 1);
                        if (chosen == 6'd63) begin
                            if (window_error > 10'(RANGE_LIMIT)) begin
                                out_of_range <= 1'b1;
                                step         <= FINISH;
                            end else begin
                                hold_down <= 1'b1;
                                timer     <= 8'(GAIN_SETTLE - 1);
                                step      <= GAIN_DOWN;
                            end
                        end else begin
                            band <= chosen + 6'd1;
                            step <= CONFIRM_HIGH;
                        end
                    end
                end

                CONFIRM_HIGH: begin
                    if (counting && timer == 8'd0) begin
                        counting <= 1'b0;
                        timer    <= 8'(GAIN_SETTLE - 1);
                        if (low_error <= window_error) band <= chosen;
                        else                           chosen <= band;
                        if ((low_error <= window_error ? low_error : window_error)
                                > 10'(RANGE_LIMIT)) begin
                            out_of_range <= 1'b1;
                            step         <= FINISH;
                        end else begin
                            hold_down <= 1'b1;
                            step      <= GAIN_DOWN;
                        end
                    end
                end

                // Gain count at both taps
                GAIN_DOWN: begin
                    if (counting && timer == 8'd0) begin
                        counting   <= 1'b0;
                        down_count <= window_both;
                        hold_down  <= 1'b0;
                        hold_up    <= 1'b1;
                        timer      <= 8'(GAIN_SETTLE - 1);
                        step       <= GAIN_UP;
                    end
                end

                GAIN_UP: begin
                    if (counting && timer == 8'd0) begin
                        counting     <= 1'b0;
                        hold_up      <= 1'b0;
                        gain_count   <= gain_difference[9:0];
                        scale_target <= 15'({icp_nominal, 1'b0}) * 15'(gain_reference);
                        scale_sum    <= {6'd0, gain_difference[9:0]};
                        scale_code   <= '0;
                        if (gain_difference[10] || {1'b0, gain_difference[9:0]} < {3'd0, gain_reference[9:2]}) begin
                            gain_error <= 1'b1;
                            icp        <= icp_nominal;
                            step       <= FINISH;
                        end else begin
                            step <= SCALE;
                        end
                    end
                end

                // Division by repeated addition
                SCALE: begin
                    if (scale_sum <= {1'b0, scale_target} && scale_code != 4'd15) begin
                        scale_code <= scale_code + 4'd1;
                        scale_sum  <= scale_sum + {5'd0, gain_count, 1'b0};
                    end else begin
                        icp  <= (scale_code == 4'd0) ? 4'd1 : scale_code;
                        step <= FINISH;
                    end
                end

                FINISH: begin
                    done <= 1'b1;
                    step <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
