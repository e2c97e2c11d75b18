// Lock and loss-of-lock counters on the synchronised line status.
// Every count restarts when the sequencer changes state, so each state sees only its own history.
module whitap_lock_monitor #(
    parameter int QUIET_CYCLES = 16,
    parameter int PHASE_CYCLES = 8,
    parameter int SLOW_CYCLES  = 4,
    parameter int STILL_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic restart,
    input  logic lead,
    input  logic lag,
    input  logic slow,
    input  logic alive,
    output logic quiet,
    output logic phase_loss,
    output logic slow_loss,
    output logic alive_stall,
    output logic alive_toggled
);

    logic [$clog2(QUIET_CYCLES + 1) - 1:0] quiet_count;
    logic [$clog2(PHASE_CYCLES + 1) - 1:0] phase_count;
    logic [$clog2(SLOW_CYCLES + 1) - 1:0]  slow_count;
    logic [$clog2(STILL_CYCLES + 1) - 1:0] still_count;
    logic       alive_previous;

    assign alive_toggled = alive != alive_previous;
    assign quiet         = quiet_count == QUIET_CYCLES;
    assign phase_loss    = phase_count == PHASE_CYCLES;
    assign slow_loss     = slow_count == SLOW_CYCLES;
    assign alive_stall   = still_count == STILL_CYCLES;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alive_previous <= 1'b0;
        end else begin
            alive_previous <= alive;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet_count <= '0;
            phase_count <= '0;
            slow_count  <= '0;
            still_count <= '0;
        end else if (restart) begin
            quiet_count <= '0;
            phase_count <= '0;
            slow_count  <= '0;
            still_count <= '0;
        end else begin
            // lead = lag = 0 run
            if (lead || lag) begin
                quiet_count <= '0;
            end else if (!quiet) begin
                quiet_count <= quiet_count + 1'b1;
            end

            // lead or lag run
            if (!(lead || lag)) begin
                phase_count <= '0;
            end else if (!phase_loss) begin
                phase_count <= phase_count + 1'b1;
            end

            // slow run
            if (!slow) begin
                slow_count <= '0;
            end else if (!slow_loss) begin
                slow_count <= slow_count + 1'b1;
            end

            // ph0_alive standing still
            if (alive_toggled) begin
                still_count <= '0;
            end else if (!alive_stall) begin
                still_count <= still_count + 1'b1;
            end
        end
    end

endmodule
