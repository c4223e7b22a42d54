// =============================================================================
// tmon_model_tb.sv      Bit stream of the behavioural monitor
// =============================================================================
// Plusargs: interval (ps), cycles, swap (first swapped cycle) and zero (0 or
// 1). The parameters are read from monitor.txt, and each bit that the logic
// would take is printed.

module tmon_model_tb;

    real  interval_ps;
    int   cycles, swap_cycle, zero_mode;
    logic clk = 1'b0, fb = 1'b0, swap = 1'b0, preset = 1'b1, zero;
    logic strobe, stream_bit, strobe_last = 1'b0;
    int   count = 0;


    olomark_tmon_model monitor (
        .clk        (clk),
        .fb         (fb),
        .zero       (zero),
        .swap       (swap),
        .preset     (preset),
        .strobe     (strobe),
        .stream_bit (stream_bit)
    );

    // -------------------------------------------------------------------------
    // Reference, feedback and the logic's outputs
    // -------------------------------------------------------------------------
    // Reference edges rise at 5 ns + 20 ns k. The logic releases preset after
    // the edge at 65 ns, so the first cycle opens at 85 ns, and it raises swap
    // after sampling the strobe of the cycle before the first swapped one.
    initial begin
        if (!$value$plusargs("interval=%f", interval_ps) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("swap=%d", swap_cycle) || !$value$plusargs("zero=%d", zero_mode))
            $fatal(1, "tmon_model_tb: give +interval, +cycles, +swap and +zero");
        zero = zero_mode != 0;

        fork
            begin
                #5.0;
                forever begin
                    clk = 1'b1;
                    #10.0 clk = 1'b0;
                    #10.0;
                end
            end
            begin
                #(25.0 + interval_ps / 1000.0);
                forever begin
                    fb = 1'b1;
                    #10.0 fb = 1'b0;
                    #10.0;
                end
            end
            #65.2 preset = 1'b0;
            #(85.0 + 40.0 * (swap_cycle - 1) + 20.2) swap = 1'b1;
        join_none
    end

    // -------------------------------------------------------------------------
    // Bits as the logic takes them
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        if (strobe && !strobe_last) begin
            $display("bit %0d", stream_bit);
            count = count + 1;
            if (count == cycles) $finish;
        end
        strobe_last = strobe;
    end

endmodule
