// Walks the selected phase one code at a time towards the target, the short way round the circle.
// The select is held in Gray code in its own flops, which drive sel0..sel4 with no gate after them,
// so every step changes exactly one pin, the wrap between 31 and 0 included, and mux32 samples the
// pins as Gray code. It steps only while the line runs, and while clear is high it holds code 0.
module whitap_phase_walker #(
    parameter int STEP_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       run,
    input  logic       alive_toggled,
    input  logic [4:0] target,
    output logic [4:0] select
);

    logic [$clog2(STEP_CYCLES) - 1:0] step_count;
    logic                             last_cycle;
    logic                             alive_seen;
    logic                             step;
    logic [4:0]                       position;
    logic [4:0]                       position_next;
    logic [4:0]                       distance;

    // Gray to binary
    always_comb begin
        for (int index = 0; index < 5; index++) begin
            position[index] = ^(select >> index);
        end
    end

    // target - position modulo 32; up to 16 codes ahead we walk up
    assign distance      = target - position;
    assign position_next = distance <= 5'd16 ? position + 1'b1 : position - 1'b1;

    // mux32 retimes the select on its own output edges, so codes walked while the line is stopped
    // would reach it in one jump of several pins once the clock returns. A step therefore also needs
    // a toggle of the synchronised ph0_alive within its step period, which a running line gives every
    // 16 to 27 ns from 500 down to 300 MHz. The sequencer sees a stop 65 to 97 ns late, and this rule
    // lets at most one step through in that time.
    assign last_cycle = step_count == STEP_CYCLES - 1;
    assign step       = last_cycle && run && (alive_seen || alive_toggled) && distance != 5'd0;

    // The jump to 0 on clear can change several pins at once. That is allowed because clear is
    // high only in RESET, a cycle after pd has been asserted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_count <= '0;
            alive_seen <= 1'b0;
            select     <= '0;
        end else if (clear) begin
            step_count <= '0;
            alive_seen <= 1'b0;
            select     <= '0;
        end else begin
            if (last_cycle) begin
                step_count <= '0;
                alive_seen <= 1'b0;
            end else begin
                step_count <= step_count + 1'b1;
                alive_seen <= alive_seen || alive_toggled;
            end

            if (step) begin
                select <= position_next ^ (position_next >> 1);
            end
        end
    end

endmodule
