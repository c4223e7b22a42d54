// =============================================================================
// olomark_cosim.sv      Logic with packed ports for d_cosim
// =============================================================================
// d_cosim maps a vector's XSPICE bits from its top bit down, and the shim
// shifts an int, so each vector stays under 32 bits. rdata is left out to
// keep the outputs at 31 bits.

module olomark_cosim (
    input  logic [28:0] inputs,
    output logic [30:0] outputs
);

    olomark_logic core (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .fb         (inputs[2]),
        .fine_ok    (inputs[3]),
        .coarse_ok  (inputs[4]),
        .stream_bit (inputs[5]),
        .strobe     (inputs[6]),
        .we         (inputs[7]),
        .addr       (inputs[12:8]),
        .wdata      (inputs[28:13]),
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

endmodule
