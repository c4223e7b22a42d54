// =============================================================================
// tmon_model.sv      Behavioural time monitor, a fitted first-order modulator
// =============================================================================
// Not synthesisable: the charge interval is read from the simulation time,
// which d_cosim sets to the SPICE time of each input event.

module olomark_tmon_model #(
    parameter string FILE_NAME = "monitor.txt"
) (
    input  logic clk,
    input  logic fb,
    input  logic zero,
    input  logic swap,
    input  logic preset,
    output logic strobe,
    output logic stream_bit
);

    // -------------------------------------------------------------------------
    // Fitted packets, volts and ps
    // -------------------------------------------------------------------------
    real center, preset_level, kick;
    real charge_offset [2];
    real charge_gain   [2];
    real charge_state  [2];
    real discharge     [2];
    real threshold     [2];

    string expected [13] = '{"center", "preset", "kick",
                             "charge_offset_0", "charge_gain_0", "charge_state_0", "discharge_0",
                             "threshold_0",
                             "charge_offset_1", "charge_gain_1", "charge_state_1", "discharge_1",
                             "threshold_1"};
    real value [13];

    initial begin
        integer file, count;
        string  name;

        file = $fopen(FILE_NAME, "r");
        if (file == 0) $fatal(1, "olomark_tmon_model: cannot open %s", FILE_NAME);
        for (int k = 0; k < 13; k++) begin
            count = $fscanf(file, "%s %f\n", name, value[k]);
            if (count != 2 || name != expected[k])
                $fatal(1, "olomark_tmon_model: %s line %0d is not %s", FILE_NAME, k + 1, expected[k]);
        end
        $fclose(file);

        center       = value[0];
        preset_level = value[1];
        kick         = value[2];
        for (int s = 0; s < 2; s++) begin
            charge_offset[s] = value[3 + 5 * s];
            charge_gain[s]   = value[4 + 5 * s];
            charge_state[s]  = value[5 + 5 * s];
            discharge[s]     = value[6 + 5 * s];
            threshold[s]     = value[7 + 5 * s];
        end
    end

    // -------------------------------------------------------------------------
    // Timing of the cells
    // -------------------------------------------------------------------------
    // presetr rises with preset and falls on the next falling reference edge.
    // half is held low by presetr, and each rising reference edge that takes
    // it high opens a 40 ns cycle.
    localparam real DELAY_NS  = 5.0;    // charge stop after the feedback edge
    localparam real LATCH_NS  = 10.0;   // comparator latch after the opening edge
    localparam real STROBE_NS = 0.5;    // strobe after its falling reference edge
    localparam real BIT_NS    = 0.7;    // bit after the latch

    logic presetr, half, swapr, strobe_next, bit_next;
    real  state, opened_ns, fb_ns, interval_ps;

    initial begin
        presetr     = 1'b1;
        half        = 1'b0;
        swapr       = 1'b0;
        strobe_next = 1'b0;
        bit_next    = 1'b0;
        fb_ns       = -1.0e9;
    end

    always @(negedge clk or posedge preset) begin
        if (preset) presetr <= 1'b1;
        else        presetr <= 1'b0;
    end

    always @(posedge fb) fb_ns = $realtime;

    always @(posedge clk or negedge clk or posedge presetr) begin
        if (presetr) begin
            half        = 1'b0;
            swapr       = 1'b0;
            strobe_next = 1'b0;
            state       = preset_level;

        // Opening. Swap passes between the end of the discharge and the next
        // opening, so the opening edge takes the level swap held just before
        // it. The kick moves the state into the swapped modulator's range.
        end else if (clk) begin
            half = !half;
            if (half) begin
                opened_ns = $realtime;
                if (swap && !swapr) state = state + kick;
                swapr = swap;
            end

        // Charge from the opening edge to 5 ns after the feedback edge, so a
        // feedback edge up to 5 ns early counts, and one missing or late
        // charges until the latch. The zero mux takes both edges from the
        // reference. The latch decides at 10 ns, the strobe is high until
        // 30 ns, and the discharge of a 1 runs from 20 to 30 ns.
        end else if (half) begin
            interval_ps = 1000.0 * (fb_ns - opened_ns);
            if (fb_ns < opened_ns - DELAY_NS || interval_ps > 1000.0 * (LATCH_NS - DELAY_NS))
                interval_ps = 1000.0 * (LATCH_NS - DELAY_NS);
            if (zero) interval_ps = 0.0;

            state = state + charge_offset[swapr] + charge_gain[swapr] * interval_ps
                    + charge_state[swapr] * (state - center);
            if (swapr) bit_next = state < threshold[1];
            else       bit_next = state > threshold[0];
            if (bit_next) state = state + discharge[swapr];
            strobe_next = 1'b1;
        end else begin
            strobe_next = 1'b0;
        end
    end

    always @(strobe_next) strobe <= #(STROBE_NS) strobe_next;
    always @(bit_next) stream_bit <= #(BIT_NS) bit_next;

endmodule
