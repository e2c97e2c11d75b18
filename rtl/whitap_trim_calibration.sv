// Midpoint trim search on the spacing comparator.
// Each decision resets the comparator, lets it integrate, strobes it and reads spc_out (1 means phase 2
// is late). Three decisions walk the setting 0, then +-2, then +-1 from there, so the result is -3, -1,
// +1 or +3. If the last decision still points past an end of the range, the search reports cal_fail.
// A search cut short by a pause or a loss puts back the last finished result, or 0 before the first.
module whitap_trim_calibration #(
    parameter int RESET_CYCLES     = 2,
    parameter int INTEGRATE_CYCLES = 12,
    parameter int STROBE_CYCLES    = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              run,
    input  logic              spc_out,
    output logic signed [2:0] setting,
    output logic              spc_rst,
    output logic              spc_strobe,
    output logic              finished,
    output logic              done,
    output logic              fail
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        CLEAR     = 3'd1,
        INTEGRATE = 3'd2,
        STROBE    = 3'd3,
        FINISHED  = 3'd4
    } step_t;

    step_t             step;
    localparam int COUNT_WIDTH = $clog2(RESET_CYCLES + INTEGRATE_CYCLES + STROBE_CYCLES);

    logic [COUNT_WIDTH - 1:0] step_count;
    logic [1:0]        decision;
    logic signed [2:0] direction;
    logic              past_end;
    logic signed [2:0] kept_setting;
    logic              kept_done;
    logic              kept_fail;

    // spc_out = 1: phase 2 late, so move it earlier
    assign direction = spc_out ? -3'sd1 : 3'sd1;
    assign finished  = step == FINISHED;

    // still one-sided at an end of the range
    assign past_end = (setting == 3'sd3 && direction == 3'sd1)
                      || (setting == -3'sd3 && direction == -3'sd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            step_count   <= '0;
            decision     <= '0;
            setting      <= '0;
            spc_rst      <= 1'b1;
            spc_strobe   <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            kept_setting <= '0;
            kept_done    <= 1'b0;
            kept_fail    <= 1'b0;
        end else if (clear) begin
            step         <= IDLE;
            step_count   <= '0;
            decision     <= '0;
            setting      <= '0;
            spc_rst      <= 1'b1;
            spc_strobe   <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            kept_setting <= '0;
            kept_done    <= 1'b0;
            kept_fail    <= 1'b0;
        end else if (!run) begin
            step       <= IDLE;
            step_count <= '0;
            spc_rst    <= 1'b1;
            spc_strobe <= 1'b0;
            if (step != IDLE && step != FINISHED) begin
                setting <= kept_setting;
                done    <= kept_done;
                fail    <= kept_fail;
            end
        end else begin
            case (step)
                IDLE: begin
                    step       <= CLEAR;
                    step_count <= '0;
                    decision   <= '0;
                    setting    <= '0;
                    done       <= 1'b0;
                    fail       <= 1'b0;
                    spc_rst    <= 1'b1;
                end

                CLEAR: begin
                    if (step_count == RESET_CYCLES - 1) begin
                        step       <= INTEGRATE;
                        step_count <= '0;
                        spc_rst    <= 1'b0;
                    end else begin
                        step_count <= step_count + 1'b1;
                    end
                end

                INTEGRATE: begin
                    if (step_count == INTEGRATE_CYCLES - 1) begin
                        step       <= STROBE;
                        step_count <= '0;
                        spc_strobe <= 1'b1;
                    end else begin
                        step_count <= step_count + 1'b1;
                    end
                end

                // spc_out is read at the last strobe cycle, past its synchroniser
                STROBE: begin
                    if (step_count == STROBE_CYCLES - 1) begin
                        step_count <= '0;
                        spc_strobe <= 1'b0;
                        spc_rst    <= 1'b1;
                        decision   <= decision + 1'b1;
                        case (decision)
                            2'd0: begin
                                setting <= direction <<< 1;
                                step    <= CLEAR;
                            end
                            2'd1: begin
                                setting <= setting + direction;
                                step    <= CLEAR;
                            end
                            default: begin
                                fail         <= past_end;
                                done         <= !past_end;
                                kept_setting <= setting;
                                kept_fail    <= past_end;
                                kept_done    <= !past_end;
                                step         <= FINISHED;
                            end
                        endcase
                    end else begin
                        step_count <= step_count + 1'b1;
                    end
                end

                FINISHED: begin
                end

                default: begin
                    step <= IDLE;
                end
            endcase
        end
    end

endmodule
