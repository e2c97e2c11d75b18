// Walks the selected phase one code at a time towards the target, the short way round the circle.
// A step of one code is one Gray step inside mux32, which converts the binary select to Gray itself.
// While clear is high the select holds code 0.
module whitap_phase_walker #(
    parameter int STEP_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic [4:0] target,
    output logic [4:0] position
);

    logic [$clog2(STEP_CYCLES) - 1:0] step_count;
    logic [4:0]                       distance;

    // target - position modulo 32; up to 16 codes ahead we walk up
    assign distance = target - position;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_count <= '0;
            position   <= '0;
        end else if (clear) begin
            step_count <= '0;
            position   <= '0;
        end else begin
            if (step_count == STEP_CYCLES - 1) begin
                step_count <= '0;
            end else begin
                step_count <= step_count + 1'b1;
            end

            if (step_count == STEP_CYCLES - 1 && distance != 5'd0) begin
                if (distance <= 5'd16) begin
                    position <= position + 1'b1;
                end else begin
                    position <= position - 1'b1;
                end
            end
        end
    end

endmodule
