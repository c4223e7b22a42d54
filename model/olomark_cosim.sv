// =============================================================================
// olomark_cosim.sv      Logic and behavioural monitor with packed ports
// =============================================================================
// d_cosim maps a vector's XSPICE bits from its top bit down, and the shim
// shifts an int, so each vector stays under 32 bits. rdata is left out to
// keep the outputs at 31 bits, and each finished monitor reading is printed
// instead.

module olomark_cosim (
    input  logic [26:0] inputs,
    output logic [30:0] outputs
);

    logic stream_bit, strobe;

    olomark_logic core (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .fb         (inputs[2]),
        .fine_ok    (inputs[3]),
        .coarse_ok  (inputs[4]),
        .stream_bit (stream_bit),
        .strobe     (strobe),
        .we         (inputs[5]),
        .addr       (inputs[10:6]),
        .wdata      (inputs[26:11]),
        .rdata      (),
        .n          (outputs[4:0]),
        .band       (outputs[10:5]),
        .icp        (outputs[14:11]),
        .trim       (outputs[21:15]),
        .en         (outputs[22]),
        .pfd_en     (outputs[23]),
        .hold       (outputs[24]),
        .hold_up    (outputs[25]),
        .hold_down  (outputs[26]),
        .zero       (outputs[27]),
        .swap       (outputs[28]),
        .preset     (outputs[29]),
        .lock       (outputs[30])
    );

    olomark_tmon_model monitor (
        .clk        (inputs[0]),
        .fb         (inputs[2]),
        .zero       (outputs[27]),
        .swap       (outputs[28]),
        .preset     (outputs[29]),
        .strobe     (strobe),
        .stream_bit (stream_bit)
    );

    // -------------------------------------------------------------------------
    // Readings
    // -------------------------------------------------------------------------
    always @(posedge core.monitor.valid)
        $display("olomark_cosim: %.3f ns reading %0d flags %0d", $realtime,
                 core.monitor.reading, core.monitor.flags);

    always @(core.trim)
        $display("olomark_cosim: %.3f ns trim %0d", $realtime, $signed(core.trim));

    always @(posedge core.cal_done or posedge core.cal_fail)
        $display("olomark_cosim: %.3f ns cal_done %0d cal_fail %0d", $realtime,
                 core.cal_done, core.cal_fail);

endmodule
