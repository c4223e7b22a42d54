// =============================================================================
// olomark_lock.sv      Coarse lock, lock flag and loss of lock
// =============================================================================

module olomark_lock #(
    parameter int RUN_LENGTH = 32,
    parameter int BLOCK      = 32,
    parameter int MISS_LIMIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fine_ok,
    input  logic       coarse_ok,
    input  logic [9:0] fb_edges,
    input  logic       fine_mask,
    input  logic       loss_suspend,
    output logic       coarse_lock,
    output logic       lock,
    output logic       loss
);

    // -------------------------------------------------------------------------
    // Window inputs
    // -------------------------------------------------------------------------
    // One flop is enough because the detector registers both windows on the
    // falling reference edge.
    logic fine_q, coarse_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_q   <= 1'b0;
            coarse_q <= 1'b0;
        end else begin
            fine_q   <= fine_ok;
            coarse_q <= coarse_ok;
        end
    end

    // -------------------------------------------------------------------------
    // Counters
    // -------------------------------------------------------------------------
    // A count one off is accepted. In lock an fb edge lies next to the
    // reference edge on which the count is sampled.
    localparam logic [9:0] EXPECTED = 10'(RUN_LENGTH);

    logic [5:0] coarse_run;
    logic [5:0] fine_run;
    logic [5:0] block_cycle;
    logic [2:0] misses;
    logic [9:0] run_start;
    logic [9:0] block_start;
    logic [9:0] run_edges, block_edges;
    logic       run_count_ok, block_count_ok;

    always_comb begin
        run_edges      = fb_edges - run_start;
        block_edges    = fb_edges - block_start;
        run_count_ok   = run_edges   >= EXPECTED - 10'd1 && run_edges   <= EXPECTED + 10'd1;
        block_count_ok = block_edges >= EXPECTED - 10'd1 && block_edges <= EXPECTED + 10'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_run  <= '0;
            fine_run    <= '0;
            block_cycle <= '0;
            misses      <= '0;
            run_start   <= '0;
            block_start <= '0;
            coarse_lock <= 1'b0;
            lock        <= 1'b0;
            loss        <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (!enable) begin
                coarse_run  <= '0;
                fine_run    <= '0;
                block_cycle <= '0;
                misses      <= '0;
                run_start   <= fb_edges;
                block_start <= fb_edges;
                coarse_lock <= 1'b0;
                lock        <= 1'b0;

            // Coarse lock
            end else if (!coarse_lock) begin
                if (!coarse_q) begin
                    coarse_run <= '0;
                    run_start  <= fb_edges;
                end else if (coarse_run == 6'(RUN_LENGTH - 1)) begin
                    coarse_run <= '0;
                    run_start  <= fb_edges;
                    if (run_count_ok) begin
                        coarse_lock <= 1'b1;
                        block_cycle <= '0;
                        misses      <= '0;
                        block_start <= fb_edges;
                    end
                end else begin
                    coarse_run <= coarse_run + 6'd1;
                end

            end else begin
                // Lock flag, held low in a sweep
                if (fine_mask) begin
                    fine_run <= '0;
                    lock     <= 1'b0;
                end else if (!fine_q) begin
                    fine_run <= '0;
                    lock     <= 1'b0;
                end else if (fine_run == 6'(RUN_LENGTH - 1)) begin
                    lock <= 1'b1;
                end else begin
                    fine_run <= fine_run + 6'd1;
                end

                // Loss of lock
                if (!coarse_q && misses != 3'(MISS_LIMIT)) misses <= misses + 3'd1;
                if (block_cycle == 6'(BLOCK - 1)) begin
                    block_cycle <= '0;
                    block_start <= fb_edges;
                    misses      <= '0;
                    if (!loss_suspend &&
                            (!block_count_ok || misses + 3'(!coarse_q) >= 3'(MISS_LIMIT))) begin
                        loss        <= 1'b1;
                        coarse_lock <= 1'b0;
                        lock        <= 1'b0;
                        fine_run    <= '0;
                        run_start   <= fb_edges;
                    end
                end else begin
                    block_cycle <= block_cycle + 6'd1;
                end
            end
        end
    end

endmodule
