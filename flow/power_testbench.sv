// Locked steady state of the routed logic, for its switching activity
`timescale 1ns / 1ps

module power_testbench;

    localparam real CLOCK_HALF_NS = 5.0;
    localparam real ALIVE_HALF_NS = 20.0;
    localparam real ALIVE_OFFSET_NS = 7.3;
    localparam int  LOCK_TIMEOUT_CYCLES = 5000;
    localparam int  WINDOW_CYCLES = 2000;

    logic       clk_cfg = 1'b0;
    logic       rst_n = 1'b0;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [2:0] paddr = 3'd0;
    logic [7:0] pwdata = 8'h00;
    logic       lead = 1'b0;
    logic       lag = 1'b0;
    logic       slow = 1'b0;
    logic       spc_out = 1'b0;
    logic       ph0_alive = 1'b0;

    logic [7:0] prdata;
    logic       pready;
    logic       pslverr;
    logic       band0, band1, preset, acq, arm, pd, bypass;
    logic       trim_e0, trim_e1, trim_l0, trim_l1;
    logic       sel0, sel1, sel2, sel3, sel4;
    logic       spc_rst, spc_strobe, spc_swap;

    logic [7:0] status;

    whitap_logic dut (.*);

    always #(CLOCK_HALF_NS) clk_cfg = ~clk_cfg;

    // ph0_alive at clk_ref / 16, off the logic clock's edges
    initial begin
        #(ALIVE_OFFSET_NS);
        forever #(ALIVE_HALF_NS) ph0_alive = ~ph0_alive;
    end

    task automatic apb_write(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk_cfg);
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = address;
        pwdata = data;
        @(negedge clk_cfg);
        penable = 1'b1;
        @(negedge clk_cfg);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [2:0] address, output logic [7:0] data);
        @(negedge clk_cfg);
        psel  = 1'b1;
        paddr = address;
        @(negedge clk_cfg);
        penable = 1'b1;
        #1 data = prdata;
        @(negedge clk_cfg);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        repeat (5) @(posedge clk_cfg);
        @(negedge clk_cfg);
        rst_n = 1'b1;

        // enable alone: no calibration, no relock
        apb_write(3'd0, 8'h01);

        status = 8'h00;
        for (int cycle = 0; cycle < LOCK_TIMEOUT_CYCLES && status[0] !== 1'b1; cycle += 3) begin
            apb_read(3'd1, status);
        end
        if (status[0] !== 1'b1) begin
            $display("no lock within %0d cycles, status %b", LOCK_TIMEOUT_CYCLES, status);
            $fatal(1);
        end
        $display("locked_at_ns = %0.1f", $realtime);

        // bus idle through the window
        repeat (20) @(posedge clk_cfg);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (WINDOW_CYCLES) @(posedge clk_cfg);
        $display("window_ns = %0.1f", WINDOW_CYCLES * 2 * CLOCK_HALF_NS);
        $finish;
    end

endmodule
