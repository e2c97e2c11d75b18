// Reset test: every output bit of whitap_logic must be 0 or 1 after reset
`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 29;

    logic       clk_cfg = 1'b0;
    logic       rst_n = 1'b0;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [2:0] paddr = 3'd0;
    logic [7:0] pwdata = 8'h00;
    logic       lead = 1'bx;
    logic       lag = 1'bx;
    logic       slow = 1'bx;
    logic       spc_out = 1'bx;
    logic       ph0_alive = 1'bx;

    logic [7:0] prdata;
    logic       pready;
    logic       pslverr;
    logic       band0, band1, preset, acq, arm, pd, bypass;
    logic       trim_e0, trim_e1, trim_l0, trim_l1;
    logic       sel0, sel1, sel2, sel3, sel4;
    logic       spc_rst, spc_strobe, spc_swap;

    logic [OUTPUT_BITS - 1:0] outputs;
    logic [OUTPUT_BITS - 1:0] unknown;
    int                       checks;

    whitap_logic dut (.*);

    assign outputs = {prdata, pready, pslverr, band0, band1, preset, acq, arm, pd, bypass,
                      trim_e0, trim_e1, trim_l0, trim_l1, sel0, sel1, sel2, sel3, sel4,
                      spc_rst, spc_strobe, spc_swap};

    always #5 clk_cfg = ~clk_cfg;

    task automatic check_outputs(input string label);
        int count;
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                count++;
            end
        end
        checks++;
        $display("check %s: %0d unknown bits, outputs %b", label, count, outputs);
    endtask

    task automatic apb_read(input logic [2:0] address);
        @(negedge clk_cfg);
        psel    = 1'b1;
        paddr   = address;
        pwrite  = 1'b0;
        @(negedge clk_cfg);
        penable = 1'b1;
        #1 check_outputs($sformatf("read %0d", address));
        @(negedge clk_cfg);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        unknown = '0;
        checks  = 0;

        // reset held, status inputs unknown
        repeat (5) @(posedge clk_cfg);
        #1 check_outputs("in reset, status inputs x");

        // reset released, enable still clear
        @(negedge clk_cfg);
        lead      = 1'b0;
        lag       = 1'b0;
        slow      = 1'b0;
        spc_out   = 1'b0;
        ph0_alive = 1'b0;
        rst_n     = 1'b1;
        repeat (10) @(posedge clk_cfg);
        #1 check_outputs("after reset");

        // every register read back
        for (int address = 0; address < 8; address++) begin
            apb_read(3'(address));
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
