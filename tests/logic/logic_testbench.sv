// Testbench wrapper: packs the controls and a few internal flags into one vector for the cocotb cases
module logic_testbench (
    input  logic        clk_cfg,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [2:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic [4:0]  status,
    output logic [29:0] observed
);

    logic band0, band1, preset, acq, arm, pd, bypass;
    logic trim_e0, trim_e1, trim_l0, trim_l1;
    logic sel0, sel1, sel2, sel3, sel4;
    logic spc_rst, spc_strobe, spc_swap;
    logic track_with_slow;

    localparam logic [3:0] TRACK_CODE = 4'd4;

    whitap_logic logic_top (
        .clk_cfg(clk_cfg),
        .rst_n(rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .band0(band0),
        .band1(band1),
        .preset(preset),
        .acq(acq),
        .arm(arm),
        .pd(pd),
        .bypass(bypass),
        .trim_e0(trim_e0),
        .trim_e1(trim_e1),
        .trim_l0(trim_l0),
        .trim_l1(trim_l1),
        .sel0(sel0),
        .sel1(sel1),
        .sel2(sel2),
        .sel3(sel3),
        .sel4(sel4),
        .spc_rst(spc_rst),
        .spc_strobe(spc_strobe),
        .spc_swap(spc_swap),
        .lead(status[0]),
        .lag(status[1]),
        .slow(status[2]),
        .spc_out(status[3]),
        .ph0_alive(status[4])
    );

    // TRACK entered while the synchronised slow reads 1, sticky until reset
    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            track_with_slow <= 1'b0;
        end else if (logic_top.sequencer.state_next == TRACK_CODE && logic_top.state_code != TRACK_CODE
                     && logic_top.slow_sync) begin
            track_with_slow <= 1'b1;
        end
    end

    // bit order is decoded in harness.py
    assign observed = {spc_swap, track_with_slow, logic_top.lol_event, logic_top.slow_sync,
                       logic_top.cal_fail, logic_top.cal_done, logic_top.lol, logic_top.locked, logic_top.state_code,
                       spc_strobe, spc_rst, sel4, sel3, sel2, sel1, sel0,
                       trim_l1, trim_l0, trim_e1, trim_e0,
                       bypass, pd, arm, acq, preset, band1, band0};

endmodule
