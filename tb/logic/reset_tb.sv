// =============================================================================
// reset_tb.sv      Icarus reset test of olomark_logic
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES   = 3000;

    logic        clk = 1'b0;
    logic        fb  = 1'b0;
    logic        rst_n;
    logic        fine_ok    = 1'b0;
    logic        coarse_ok  = 1'b0;
    logic        stream_bit = 1'b0;
    logic        strobe     = 1'b0;
    logic [4:0]  addr       = 5'h05;
    logic [15:0] wdata      = 16'd0;
    logic        we         = 1'b0;

    logic [15:0] rdata;
    logic [4:0]  n;
    logic [5:0]  band;
    logic [3:0]  icp;
    logic [6:0]  trim;
    logic        en, pfd_en, hold, hold_up, hold_down, zero, swap, preset, lock;

    olomark_logic dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .fb         (fb),
        .fine_ok    (fine_ok),
        .coarse_ok  (coarse_ok),
        .stream_bit (stream_bit),
        .strobe     (strobe),
        .addr       (addr),
        .wdata      (wdata),
        .we         (we),
        .rdata      (rdata),
        .n          (n),
        .band       (band),
        .icp        (icp),
        .trim       (trim),
        .en         (en),
        .pfd_en     (pfd_en),
        .hold       (hold),
        .hold_up    (hold_up),
        .hold_down  (hold_down),
        .zero       (zero),
        .swap       (swap),
        .preset     (preset),
        .lock       (lock)
    );

    // Reference at 50 MHz, feedback near it once the ring is enabled
    always #10 clk = ~clk;
    always #9.7 fb = en ? ~fb : 1'b0;

    // Monitor strobe every second reference cycle
    always @(negedge clk) begin
        strobe     <= ~strobe;
        stream_bit <= $random;
    end

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    integer unknowns = 0;
    integer samples  = 0;

    task automatic check(input string when);
        logic [54:0] outputs;
        integer      count;
        outputs = {rdata, n, band, icp, trim, en, pfd_en, hold, hold_up, hold_down,
                   zero, swap, preset, lock};
        count = 0;
        for (int i = 0; i < 55; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        if (count != 0) $display("unknown output bits: %0d %s at %0t", count, when, $time);
        unknowns = unknowns + count;
        samples  = samples + 1;
    endtask

    initial begin
        rst_n = 1'b0;
        #1 check("with reset asserted before any clock");
        repeat (RESET_CYCLES) begin
            @(negedge clk) check("in reset");
        end

        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk) check("after reset");
        end

        // Status read, then a write of N and a restart
        @(negedge clk) begin
            addr  = 5'h00;
            wdata = 16'd12;
            we    = 1'b1;
        end
        @(negedge clk) we = 1'b0;
        repeat (200) begin
            @(negedge clk) check("after a write of N");
        end

        rst_n = 1'b0;
        #1 check("with reset asserted again");

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
