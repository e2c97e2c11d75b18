// Midpoint trim search on the spacing comparator, over the settings -3 to +3.
// Each decision runs the comparator with spc_swap 0 and then 1 and reads late (1 then 0), early (0 then 1)
// or balanced (equal readings, a difference inside the comparator's offset). We decide at 0, move 2 and
// decide, move 1 and decide again, and a balanced decision ends the search where it is taken. After a third
// one-sided decision we keep the last setting or the neighbour it points to, whichever is nearer 0, and a
// decision pointing past -3 or +3 ends there with fail. A search cut short puts back the last finished result.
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
    output logic              spc_swap,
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
    logic              unswapped;
    logic signed [2:0] direction;
    logic signed [2:0] neighbour;
    logic              past_end;
    logic              nearer_zero;
    logic signed [2:0] kept_setting;
    logic              kept_done;
    logic              kept_fail;

    // late moves the midpoint earlier; spc_out is the reading with spc_swap 1
    always_comb begin
        if (unswapped && !spc_out) begin
            direction = -3'sd1;
        end else if (!unswapped && spc_out) begin
            direction = 3'sd1;
        end else begin
            direction = 3'sd0;
        end
    end

    assign neighbour   = setting + direction;
    assign past_end    = (setting == 3'sd3 && direction == 3'sd1)
                         || (setting == -3'sd3 && direction == -3'sd1);
    assign nearer_zero = setting[2] != direction[2];
    assign finished    = step == FINISHED;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            step_count   <= '0;
            decision     <= '0;
            unswapped    <= 1'b0;
            setting      <= '0;
            spc_rst      <= 1'b1;
            spc_strobe   <= 1'b0;
            spc_swap     <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            kept_setting <= '0;
            kept_done    <= 1'b0;
            kept_fail    <= 1'b0;
        end else if (clear) begin
            step         <= IDLE;
            step_count   <= '0;
            decision     <= '0;
            unswapped    <= 1'b0;
            setting      <= '0;
            spc_rst      <= 1'b1;
            spc_strobe   <= 1'b0;
            spc_swap     <= 1'b0;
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
            spc_swap   <= 1'b0;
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
                    spc_swap   <= 1'b0;
                end

                // spc_swap changes only here, with the comparator held in reset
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
                        if (!spc_swap) begin
                            unswapped <= spc_out;
                            spc_swap  <= 1'b1;
                            step      <= CLEAR;
                        end else begin
                            spc_swap <= 1'b0;
                            decision <= decision + 1'b1;
                            if (direction == 3'sd0 || decision == 2'd2) begin
                                step <= FINISHED;
                                if (direction == 3'sd0) begin
                                    done         <= 1'b1;
                                    kept_setting <= setting;
                                    kept_done    <= 1'b1;
                                    kept_fail    <= 1'b0;
                                end else if (past_end) begin
                                    fail         <= 1'b1;
                                    kept_setting <= setting;
                                    kept_done    <= 1'b0;
                                    kept_fail    <= 1'b1;
                                end else begin
                                    done         <= 1'b1;
                                    kept_done    <= 1'b1;
                                    kept_fail    <= 1'b0;
                                    if (nearer_zero) begin
                                        setting      <= neighbour;
                                        kept_setting <= neighbour;
                                    end else begin
                                        kept_setting <= setting;
                                    end
                                end
                            end else begin
                                step <= CLEAR;
                                if (decision == 2'd0) begin
                                    setting <= direction <<< 1;
                                end else begin
                                    setting <= neighbour;
                                end
                            end
                        end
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
