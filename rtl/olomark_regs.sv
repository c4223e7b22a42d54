// =============================================================================
// olomark_regs.sv      Control and status registers on the bus
// =============================================================================

module olomark_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    // No register uses the top six bits
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    output logic [15:0] rdata,
    input  logic [15:0] status,
    input  logic [15:0] reading,
    input  logic [15:0] loop_state,
    input  logic [15:0] trim_state,
    input  logic [9:0]  gain_count,
    input  logic [9:0]  step_used,
    input  logic [15:0] sweep_point,
    output logic [4:0]  n,
    output logic        restart,
    output logic        sweep_request,
    output logic        band_override,
    output logic        trim_override,
    output logic [5:0]  band_value,
    output logic [6:0]  trim_value,
    output logic [9:0]  gain_reference,
    output logic [3:0]  icp_nominal
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------
    localparam logic [4:0] ADDR_N         = 5'h00;
    localparam logic [4:0] ADDR_CONTROL   = 5'h01;
    localparam logic [4:0] ADDR_BAND      = 5'h02;
    localparam logic [4:0] ADDR_TRIM      = 5'h03;
    localparam logic [4:0] ADDR_GAIN_REF  = 5'h04;
    localparam logic [4:0] ADDR_STATUS    = 5'h05;
    localparam logic [4:0] ADDR_READING   = 5'h06;
    localparam logic [4:0] ADDR_LOOP      = 5'h07;
    localparam logic [4:0] ADDR_TRIM_NOW  = 5'h08;
    localparam logic [4:0] ADDR_GAIN      = 5'h09;
    localparam logic [4:0] ADDR_STEP      = 5'h0a;
    localparam logic [4:0] ADDR_POINT     = 5'h0b;
    localparam logic [4:0] ADDR_ICP_FIRST = 5'h10;
    localparam logic [4:0] ADDR_ICP_LAST  = 5'h1c;

    localparam logic [4:0] N_MIN = 5'd12;
    localparam logic [4:0] N_MAX = 5'd24;

    logic [3:0] icp_table [13];

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n              <= N_MAX;
            restart        <= 1'b0;
            sweep_request  <= 1'b0;
            band_override  <= 1'b0;
            trim_override  <= 1'b0;
            band_value     <= 6'd32;
            trim_value     <= '0;
            gain_reference <= 10'd15;
            for (int i = 0; i < 13; i++) icp_table[i] <= 4'd9;
        end else begin
            restart       <= 1'b0;
            sweep_request <= 1'b0;

            if (we) begin
                case (addr)
                    ADDR_N: begin
                        if (wdata[4:0] < N_MIN)      n <= N_MIN;
                        else if (wdata[4:0] > N_MAX) n <= N_MAX;
                        else                         n <= wdata[4:0];
                        restart <= 1'b1;
                    end
                    ADDR_CONTROL: begin
                        band_override <= wdata[0];
                        trim_override <= wdata[1];
                        sweep_request <= wdata[2];
                        restart       <= wdata[3];
                    end
                    ADDR_BAND:     band_value     <= wdata[5:0];
                    ADDR_TRIM:     trim_value     <= wdata[6:0];
                    ADDR_GAIN_REF: gain_reference <= wdata[9:0];
                    default: begin
                        if (addr >= ADDR_ICP_FIRST && addr <= ADDR_ICP_LAST)
                            icp_table[4'(addr - ADDR_ICP_FIRST)] <= wdata[3:0];
                    end
                endcase
            end
        end
    end

    assign icp_nominal = icp_table[4'(n - N_MIN)];

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_N:        rdata <= {11'd0, n};
                ADDR_CONTROL:  rdata <= {14'd0, trim_override, band_override};
                ADDR_BAND:     rdata <= {10'd0, band_value};
                ADDR_TRIM:     rdata <= {9'd0, trim_value};
                ADDR_GAIN_REF: rdata <= {6'd0, gain_reference};
                ADDR_STATUS:   rdata <= status;
                ADDR_READING:  rdata <= reading;
                ADDR_LOOP:     rdata <= loop_state;
                ADDR_TRIM_NOW: rdata <= trim_state;
                ADDR_GAIN:     rdata <= {6'd0, gain_count};
                ADDR_STEP:     rdata <= {6'd0, step_used};
                ADDR_POINT:    rdata <= sweep_point;
                default: begin
                    if (addr >= ADDR_ICP_FIRST && addr <= ADDR_ICP_LAST)
                        rdata <= {12'd0, icp_table[4'(addr - ADDR_ICP_FIRST)]};
                    else
                        rdata <= '0;
                end
            endcase
        end
    end

endmodule
