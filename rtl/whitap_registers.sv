// APB register block, 8-bit registers, no wait states
module whitap_registers (
    input  logic       clk,
    input  logic       rst_n,

    // APB slave
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,

    // CTRL
    output logic       enable,
    output logic       hold,
    output logic       bypass_request,
    output logic       cal_enable,
    output logic       auto_relock,
    output logic       trim_override,
    output logic       band_override,

    // PHASE, TRIM and BAND values written
    output logic [4:0] phase_target,
    output logic [1:0] trim_early_override,
    output logic [1:0] trim_late_override,
    output logic [1:0] band_override_value,

    // status
    input  logic       locked,
    input  logic       paused,
    input  logic       lol_event,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [1:0] band,
    input  logic [1:0] trim_early,
    input  logic [1:0] trim_late,
    input  logic [3:0] state_code,
    output logic       lol
);

    localparam logic [2:0] ADDRESS_CTRL   = 3'd0;
    localparam logic [2:0] ADDRESS_STATUS = 3'd1;
    localparam logic [2:0] ADDRESS_PHASE  = 3'd2;
    localparam logic [2:0] ADDRESS_TRIM   = 3'd3;
    localparam logic [2:0] ADDRESS_BAND   = 3'd4;
    localparam logic [2:0] ADDRESS_STATE  = 3'd5;

    logic write_access;
    logic mapped;

    assign write_access = psel && penable && pwrite;
    assign mapped       = paddr <= ADDRESS_STATE;
    assign pready       = 1'b1;
    assign pslverr      = psel && penable && !mapped;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable              <= 1'b0;
            hold                <= 1'b0;
            bypass_request      <= 1'b0;
            cal_enable          <= 1'b0;
            auto_relock         <= 1'b0;
            trim_override       <= 1'b0;
            band_override       <= 1'b0;
            phase_target        <= '0;
            trim_early_override <= '0;
            trim_late_override  <= '0;
            band_override_value <= '0;
        end else if (write_access) begin
            case (paddr)
                ADDRESS_CTRL: begin
                    enable         <= pwdata[0];
                    hold           <= pwdata[1];
                    bypass_request <= pwdata[2];
                    cal_enable     <= pwdata[3];
                    auto_relock    <= pwdata[4];
                    trim_override  <= pwdata[5];
                    band_override  <= pwdata[6];
                end
                ADDRESS_PHASE: begin
                    phase_target <= pwdata[4:0];
                end
                ADDRESS_TRIM: begin
                    trim_early_override <= pwdata[1:0];
                    trim_late_override  <= pwdata[3:2];
                end
                ADDRESS_BAND: begin
                    band_override_value <= pwdata[1:0];
                end
                default: begin
                end
            endcase
        end
    end

    // sticky lol, write 1 to clear; a new event wins over the clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol <= 1'b0;
        end else if (lol_event) begin
            lol <= 1'b1;
        end else if (write_access && paddr == ADDRESS_STATUS && pwdata[1]) begin
            lol <= 1'b0;
        end
    end

    // reads
    always_comb begin
        prdata = 8'h00;
        if (psel) begin
            case (paddr)
                ADDRESS_CTRL: begin
                    prdata = {1'b0, band_override, trim_override, auto_relock, cal_enable,
                              bypass_request, hold, enable};
                end
                ADDRESS_STATUS: begin
                    prdata = {1'b0, paused, band, cal_fail, cal_done, lol, locked};
                end
                // the binary target written, not the Gray code on the sel pins
                ADDRESS_PHASE: begin
                    prdata = {3'b000, phase_target};
                end
                ADDRESS_TRIM: begin
                    prdata = {4'h0, trim_late, trim_early};
                end
                ADDRESS_BAND: begin
                    prdata = {6'b000000, band_override_value};
                end
                ADDRESS_STATE: begin
                    prdata = {4'h0, state_code};
                end
                default: begin
                end
            endcase
        end
    end

endmodule
