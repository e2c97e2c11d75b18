// Whitap start-up logic: sequencer, lock monitor, trim calibration, phase select and registers.
// Every control of dll_core comes from a flip-flop, and every status from dll_core goes through a
// two-flop synchroniser, because clk_cfg is not related to clk_ref.
module whitap_logic (
    input  logic       clk_cfg,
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

    // dll_core controls
    output logic       band0,
    output logic       band1,
    output logic       preset,
    output logic       acq,
    output logic       arm,
    output logic       pd,
    output logic       bypass,
    output logic       trim_e0,
    output logic       trim_e1,
    output logic       trim_l0,
    output logic       trim_l1,
    output logic       sel0,
    output logic       sel1,
    output logic       sel2,
    output logic       sel3,
    output logic       sel4,
    output logic       spc_rst,
    output logic       spc_strobe,
    output logic       spc_swap,

    // dll_core status, asynchronous
    input  logic       lead,
    input  logic       lag,
    input  logic       slow,
    input  logic       spc_out,
    input  logic       ph0_alive
);

    logic              lead_sync;
    logic              lag_sync;
    logic              slow_sync;
    logic              spc_out_sync;
    logic              alive_sync;

    logic              enable;
    logic              hold;
    logic              bypass_request;
    logic              cal_enable;
    logic              auto_relock;
    logic              trim_override;
    logic              band_override;
    logic [4:0]        phase_target;
    logic [1:0]        trim_early_override;
    logic [1:0]        trim_late_override;
    logic [1:0]        band_override_value;

    logic              monitor_restart;
    logic              quiet;
    logic              phase_loss;
    logic              slow_loss;
    logic              alive_stall;
    logic              alive_toggled;

    logic [1:0]        band;
    logic              locked;
    logic              paused;
    logic              lol_event;
    logic              lol;
    logic [3:0]        state_code;
    logic              cal_run;
    logic              cal_finished;
    logic              cal_done;
    logic              cal_fail;
    logic signed [2:0] trim_setting;
    logic [1:0]        trim_early;
    logic [1:0]        trim_late;
    logic [1:0]        trim_early_next;
    logic [1:0]        trim_late_next;
    logic [4:0]        sel;
    logic              in_reset;
    logic              in_bypass;

    // status synchronisers
    whitap_synchroniser lead_synchroniser (
        .clk(clk_cfg), .rst_n(rst_n), .data_in(lead), .data_out(lead_sync)
    );
    whitap_synchroniser lag_synchroniser (
        .clk(clk_cfg), .rst_n(rst_n), .data_in(lag), .data_out(lag_sync)
    );
    whitap_synchroniser slow_synchroniser (
        .clk(clk_cfg), .rst_n(rst_n), .data_in(slow), .data_out(slow_sync)
    );
    whitap_synchroniser spc_synchroniser (
        .clk(clk_cfg), .rst_n(rst_n), .data_in(spc_out), .data_out(spc_out_sync)
    );
    whitap_synchroniser alive_synchroniser (
        .clk(clk_cfg), .rst_n(rst_n), .data_in(ph0_alive), .data_out(alive_sync)
    );

    // registers
    whitap_registers registers (
        .clk(clk_cfg),
        .rst_n(rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .enable(enable),
        .hold(hold),
        .bypass_request(bypass_request),
        .cal_enable(cal_enable),
        .auto_relock(auto_relock),
        .trim_override(trim_override),
        .band_override(band_override),
        .phase_target(phase_target),
        .trim_early_override(trim_early_override),
        .trim_late_override(trim_late_override),
        .band_override_value(band_override_value),
        .locked(locked),
        .paused(paused),
        .lol_event(lol_event),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .band(band),
        .trim_early(trim_early),
        .trim_late(trim_late),
        .state_code(state_code),
        .lol(lol)
    );

    // lock monitor
    whitap_lock_monitor lock_monitor (
        .clk(clk_cfg),
        .rst_n(rst_n),
        .restart(monitor_restart),
        .lead(lead_sync),
        .lag(lag_sync),
        .slow(slow_sync),
        .alive(alive_sync),
        .quiet(quiet),
        .phase_loss(phase_loss),
        .slow_loss(slow_loss),
        .alive_stall(alive_stall),
        .alive_toggled(alive_toggled)
    );

    // sequencer
    whitap_sequencer sequencer (
        .clk(clk_cfg),
        .rst_n(rst_n),
        .enable(enable),
        .hold(hold),
        .bypass_request(bypass_request),
        .cal_enable(cal_enable && !trim_override),
        .auto_relock(auto_relock),
        .band_override(band_override),
        .band_override_value(band_override_value),
        .lead(lead_sync),
        .slow(slow_sync),
        .quiet(quiet),
        .phase_loss(phase_loss),
        .slow_loss(slow_loss),
        .alive_stall(alive_stall),
        .alive_toggled(alive_toggled),
        .monitor_restart(monitor_restart),
        .cal_run(cal_run),
        .cal_finished(cal_finished),
        .band(band),
        .preset(preset),
        .acq(acq),
        .arm(arm),
        .pd(pd),
        .bypass(bypass),
        .locked(locked),
        .paused(paused),
        .lol_event(lol_event),
        .state_code(state_code)
    );

    assign in_reset  = state_code == 4'd0;
    assign in_bypass = state_code == 4'd8;

    // trim calibration
    whitap_trim_calibration trim_calibration (
        .clk(clk_cfg),
        .rst_n(rst_n),
        .clear(in_reset),
        .run(cal_run),
        .spc_out(spc_out_sync),
        .setting(trim_setting),
        .spc_rst(spc_rst),
        .spc_strobe(spc_strobe),
        .spc_swap(spc_swap),
        .finished(cal_finished),
        .done(cal_done),
        .fail(cal_fail)
    );

    // trim codes, 0 while powered down
    always_comb begin
        trim_early_next = 2'd0;
        trim_late_next  = 2'd0;
        if (in_reset || pd) begin
            trim_early_next = 2'd0;
            trim_late_next  = 2'd0;
        end else if (trim_override) begin
            trim_early_next = trim_early_override;
            trim_late_next  = trim_late_override;
        end else if (trim_setting < 0) begin
            trim_early_next = 2'(-trim_setting);
        end else begin
            trim_late_next = 2'(trim_setting);
        end
    end

    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            trim_early <= 2'd0;
            trim_late  <= 2'd0;
        end else begin
            trim_early <= trim_early_next;
            trim_late  <= trim_late_next;
        end
    end

    // Phase select, Gray code, still in PAUSE and BYPASS. pd is high only in RESET and BYPASS, and
    // BYPASS stops the walker 4 cycles ahead of pd, so no step comes with the edge that raises it.
    whitap_phase_walker phase_walker (
        .clk(clk_cfg),
        .rst_n(rst_n),
        .clear(in_reset),
        .run(!paused && !in_bypass),
        .alive_toggled(alive_toggled),
        .target(phase_target),
        .select(sel)
    );

    assign {band1, band0}           = band;
    assign {trim_e1, trim_e0}       = trim_early;
    assign {trim_l1, trim_l0}       = trim_late;
    assign {sel4, sel3, sel2, sel1, sel0} = sel;

endmodule
