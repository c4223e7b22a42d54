// =============================================================================
// olomark_seq.sv      Start-up and tracking sequencer
// =============================================================================

module olomark_seq #(
    parameter int BIAS_WAIT      = 50,
    parameter int SEARCH_TIMEOUT = 2047,
    parameter int COARSE_TIMEOUT = 1024,
    parameter int FINE_TIMEOUT   = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       band_done,
    input  logic       out_of_range,
    input  logic       coarse_lock,
    input  logic       lock,
    input  logic       loss,
    input  logic       trim_done,
    input  logic       cal_done,
    input  logic       sweep_request,
    output logic       en,
    output logic       hold,
    output logic       pfd_en,
    output logic       band_start,
    output logic       band_cancel,
    output logic       trim_start,
    output logic       trim_cancel,
    output logic       sweep_start,
    output logic       lock_enable,
    output logic       sweep_mode,
    output logic       clear,
    output logic       wait_timeout,
    output logic       fine_timeout,
    output logic       loss_seen,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        SEARCH,
        CLOSE,
        COARSE,
        FINE,
        TRIM,
        TRACK,
        SWEEP,
        HALT
    } state_t;

    state_t      state;
    logic [10:0] timer;
    logic        pfd_request;

    assign state_code = state;
    assign sweep_mode = state == SWEEP;

    // -------------------------------------------------------------------------
    // Detector enable on the falling reference edge
    // -------------------------------------------------------------------------
    // Half-cycle path from pfd_request. The first pump pulse then has the
    // sign and width of the phase error whichever edge leads.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) pfd_en <= 1'b0;
        else        pfd_en <= pfd_request;
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            pfd_request  <= 1'b0;
            en           <= 1'b0;
            hold         <= 1'b1;
            band_start   <= 1'b0;
            band_cancel  <= 1'b0;
            trim_start   <= 1'b0;
            trim_cancel  <= 1'b0;
            sweep_start  <= 1'b0;
            lock_enable  <= 1'b0;
            clear        <= 1'b0;
            wait_timeout <= 1'b0;
            fine_timeout <= 1'b0;
            loss_seen    <= 1'b0;
        end else begin
            band_start  <= 1'b0;
            band_cancel <= 1'b0;
            trim_start  <= 1'b0;
            trim_cancel <= 1'b0;
            sweep_start <= 1'b0;
            clear       <= 1'b0;

            if (timer != 11'd0) timer <= timer - 11'd1;

            // Restart
            if (restart) begin
                state        <= BIAS;
                timer        <= 11'(BIAS_WAIT - 1);
                en           <= 1'b1;
                hold         <= 1'b1;
                pfd_request  <= 1'b0;
                lock_enable  <= 1'b0;
                band_cancel  <= 1'b1;
                trim_cancel  <= 1'b1;
                clear        <= 1'b1;
                wait_timeout <= 1'b0;
                fine_timeout <= 1'b0;
                loss_seen    <= 1'b0;

            // Loss of lock
            end else if (loss && (state == FINE || state == TRIM || state == TRACK)) begin
                state       <= SEARCH;
                timer       <= 11'(SEARCH_TIMEOUT);
                hold        <= 1'b1;
                pfd_request <= 1'b0;
                lock_enable <= 1'b0;
                band_start  <= 1'b1;
                trim_cancel <= 1'b1;
                loss_seen   <= 1'b1;

            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= 11'(BIAS_WAIT - 1);
                        en    <= 1'b1;
                    end

                    BIAS: begin
                        if (timer == 11'd0) begin
                            state      <= SEARCH;
                            timer      <= 11'(SEARCH_TIMEOUT);
                            band_start <= 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (band_done) begin
                            if (out_of_range) begin
                                state <= HALT;
                            end else begin
                                state <= CLOSE;
                                hold  <= 1'b0;
                            end
                        end else if (timer == 11'd0) begin
                            wait_timeout <= 1'b1;
                            band_cancel  <= 1'b1;
                            state        <= HALT;
                        end
                    end

                    // Close the loop
                    CLOSE: begin
                        pfd_request <= 1'b1;
                        lock_enable <= 1'b1;
                        timer       <= 11'(COARSE_TIMEOUT);
                        state       <= COARSE;
                    end

                    COARSE: begin
                        if (coarse_lock) begin
                            timer <= 11'(FINE_TIMEOUT);
                            state <= FINE;
                        end else if (timer == 11'd0) begin
                            wait_timeout <= 1'b1;
                            hold         <= 1'b1;
                            pfd_request  <= 1'b0;
                            lock_enable  <= 1'b0;
                            band_start   <= 1'b1;
                            timer        <= 11'(SEARCH_TIMEOUT);
                            state        <= SEARCH;
                        end
                    end

                    // Lock wait
                    FINE: begin
                        if (lock || timer == 11'd0) begin
                            if (!lock) fine_timeout <= 1'b1;
                            if (cal_done) begin
                                state <= TRACK;
                            end else begin
                                trim_start <= 1'b1;
                                state      <= TRIM;
                            end
                        end
                    end

                    TRIM: begin
                        if (trim_done) state <= TRACK;
                    end

                    TRACK: begin
                        if (sweep_request) begin
                            sweep_start <= 1'b1;
                            state       <= SWEEP;
                        end
                    end

                    SWEEP: begin
                        if (trim_done) state <= TRACK;
                    end

                    HALT: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
