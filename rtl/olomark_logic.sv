// =============================================================================
// olomark_logic.sv      Olomark loop control logic top level
// =============================================================================

module olomark_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        fine_ok,
    input  logic        coarse_ok,
    input  logic        stream_bit,
    input  logic        strobe,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [4:0]  n,
    output logic [5:0]  band,
    output logic [3:0]  icp,
    output logic [6:0]  trim,
    output logic        en,
    output logic        pfd_en,
    output logic        hold,
    output logic        hold_up,
    output logic        hold_down,
    output logic        zero,
    output logic        swap,
    output logic        preset,
    output logic        lock
);

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------
    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Nets
    // -------------------------------------------------------------------------
    logic        restart, sweep_request;
    logic        band_override, trim_override;
    logic [5:0]  band_value;
    logic [6:0]  trim_value;
    logic [9:0]  gain_reference;
    logic [3:0]  icp_nominal;

    logic        band_start, band_cancel, band_done;
    logic        band_hold_up, band_hold_down;
    logic        out_of_range, gain_error;
    logic [9:0]  gain_count, fb_edges;

    logic        lock_enable, sweep_mode, coarse_lock, loss;

    logic        trim_start, trim_cancel, sweep_start, trim_done;
    logic        cal_done, cal_fail, monitor_timeout, sweep_active, sweep_stopped;
    logic [3:0]  monitor_flags;
    logic [9:0]  step_used;
    logic [6:0]  point_code;
    logic [7:0]  reading_count;

    logic        clear, wait_timeout, fine_timeout, loss_seen;
    logic [3:0]  state_code;

    logic        tmon_start, tmon_busy, tmon_valid;
    logic [15:0] tmon_reading;
    logic [3:0]  tmon_flags;

    logic [15:0] status;

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------
    olomark_regs regs (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .addr           (addr),
        .wdata          (wdata),
        .we             (we),
        .rdata          (rdata),
        .status         (status),
        .reading        (tmon_reading),
        .loop_state     ({2'd0, state_code, icp, band}),
        .trim_state     ({reading_count, 1'b0, trim}),
        .gain_count     (gain_count),
        .step_used      (step_used),
        .sweep_point    ({reading_count, 1'b0, point_code}),
        .n              (n),
        .restart        (restart),
        .sweep_request  (sweep_request),
        .band_override  (band_override),
        .trim_override  (trim_override),
        .band_value     (band_value),
        .trim_value     (trim_value),
        .gain_reference (gain_reference),
        .icp_nominal    (icp_nominal)
    );

    olomark_seq seq (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .restart       (restart),
        .band_done     (band_done),
        .out_of_range  (out_of_range),
        .coarse_lock   (coarse_lock),
        .lock          (lock),
        .loss          (loss),
        .trim_done     (trim_done),
        .cal_done      (cal_done),
        .sweep_request (sweep_request),
        .en            (en),
        .hold          (hold),
        .pfd_en        (pfd_en),
        .band_start    (band_start),
        .band_cancel   (band_cancel),
        .trim_start    (trim_start),
        .trim_cancel   (trim_cancel),
        .sweep_start   (sweep_start),
        .lock_enable   (lock_enable),
        .sweep_mode    (sweep_mode),
        .clear         (clear),
        .wait_timeout  (wait_timeout),
        .fine_timeout  (fine_timeout),
        .loss_seen     (loss_seen),
        .state_code    (state_code)
    );

    olomark_band search (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .fb             (fb),
        .start          (band_start),
        .cancel         (band_cancel),
        .band_override  (band_override),
        .band_value     (band_value),
        .icp_nominal    (icp_nominal),
        .gain_reference (gain_reference),
        .done           (band_done),
        .band           (band),
        .hold_up        (band_hold_up),
        .hold_down      (band_hold_down),
        .icp            (icp),
        .out_of_range   (out_of_range),
        .gain_error     (gain_error),
        .gain_count     (gain_count),
        .fb_edges       (fb_edges)
    );

    olomark_lock detect (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .enable       (lock_enable),
        .fine_ok      (fine_ok),
        .coarse_ok    (coarse_ok),
        .fb_edges     (fb_edges),
        .fine_mask    (sweep_mode),
        .loss_suspend (sweep_mode),
        .coarse_lock  (coarse_lock),
        .lock         (lock),
        .loss         (loss)
    );

    olomark_trim trimmer (
        .clk             (clk),
        .rst_n           (rst_sync_n),
        .clear           (clear),
        .start           (trim_start),
        .sweep_start     (sweep_start),
        .cancel          (trim_cancel),
        .override_en     (trim_override),
        .override_code   (trim_value),
        .tmon_busy       (tmon_busy),
        .tmon_valid      (tmon_valid),
        .tmon_reading    (tmon_reading),
        .tmon_flags      (tmon_flags),
        .tmon_start      (tmon_start),
        .trim            (trim),
        .done            (trim_done),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .monitor_timeout (monitor_timeout),
        .monitor_flags   (monitor_flags),
        .sweep_active    (sweep_active),
        .sweep_stopped   (sweep_stopped),
        .step_used       (step_used),
        .point_code      (point_code),
        .reading_count   (reading_count)
    );

    olomark_tmon monitor (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .start      (tmon_start),
        .strobe     (strobe),
        .stream_bit (stream_bit),
        .zero       (zero),
        .swap       (swap),
        .preset     (preset),
        .busy       (tmon_busy),
        .valid      (tmon_valid),
        .reading    (tmon_reading),
        .flags      (tmon_flags)
    );

    // -------------------------------------------------------------------------
    // Outputs and status
    // -------------------------------------------------------------------------
    assign hold_up   = hold && band_hold_up;
    assign hold_down = hold && band_hold_down;

    assign status = {
        sweep_stopped,
        sweep_active,
        gain_error,
        loss_seen,
        monitor_timeout,
        fine_timeout,
        wait_timeout,
        monitor_flags,
        out_of_range,
        cal_fail,
        cal_done,
        coarse_lock,
        lock
    };

endmodule
