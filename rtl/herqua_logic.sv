// Control logic of the Herqua PLL.
module herqua_logic (
    input  logic       clk,           // ref/2
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       qsign,
    input  logic       phase_ok,

    input  logic       reg_clk,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       locked,
    output logic       cal_error,
    output logic       quad_error,
    output logic [3:0] band,
    output logic       osc_en,
    output logic       boost,
    output logic       pd,
    output logic       hold,
    output logic [1:0] icp_scale
);

    // Pump code of each band, two bits a band with band 0 in the lowest bits.
    // Band 0 has the highest Kvco and so the lowest code.
    localparam logic [31:0] ICP_CODE_BY_BAND = 32'hFFEA_5400;

    // RESETS AND SYNCHRONISERS

    logic clk_rst_n, reg_rst_n;
    logic qsign_seen, phase_ok_seen;

    herqua_reset_sync clk_reset (.clk(clk),     .rst_n(rst_n), .rst_sync_n(clk_rst_n));
    herqua_reset_sync reg_reset (.clk(reg_clk), .rst_n(rst_n), .rst_sync_n(reg_rst_n));

    herqua_sync #(.WIDTH(2)) flag_sync (
        .clk  (clk),
        .rst_n(clk_rst_n),
        .d    ({qsign, phase_ok}),
        .q    ({qsign_seen, phase_ok_seen})
    );

    // REGISTERS

    logic       pd_set, auto_recal, start, override_en;
    logic [3:0] override_band, lock_tol, loss_tol;
    logic [7:0] lock_windows;
    logic       locked_state, busy;

    herqua_regs regs (
        .reg_clk      (reg_clk),
        .reg_rst_n    (reg_rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .clk          (clk),
        .rst_n        (clk_rst_n),
        .status       ({band, busy, quad_error, cal_error, locked}),
        .pd           (pd_set),
        .auto_recal   (auto_recal),
        .start        (start),
        .override_en  (override_en),
        .override_band(override_band),
        .lock_tol     (lock_tol),
        .loss_tol     (loss_tol),
        .lock_windows (lock_windows)
    );

    // BAND COUNTER

    logic        measure, count_ready, count_done;
    logic [11:0] count;

    herqua_counter counter (
        .clk     (clk),
        .rst_n   (clk_rst_n),
        .fb_rst_n(rst_n),
        .fb_half (fb_half),
        .measure (measure),
        .ready   (count_ready),
        .done    (count_done),
        .count   (count)
    );

    // SEQUENCER

    herqua_sequencer sequencer (
        .clk          (clk),
        .rst_n        (clk_rst_n),
        .pd_set       (pd_set),
        .auto_recal   (auto_recal),
        .start        (start),
        .override_en  (override_en),
        .override_band(override_band),
        .lock_tol     (lock_tol),
        .loss_tol     (loss_tol),
        .lock_windows (lock_windows),
        .qsign        (qsign_seen),
        .phase_ok     (phase_ok_seen),
        .measure      (measure),
        .count_ready  (count_ready),
        .count_done   (count_done),
        .count        (count),
        .band         (band),
        .pd           (pd),
        .osc_en       (osc_en),
        .boost        (boost),
        .hold         (hold),
        .locked       (locked_state),
        .cal_error    (cal_error),
        .quad_error   (quad_error),
        .busy         (busy)
    );

    // OUTPUTS

    assign locked    = locked_state && !qsign_seen;
    assign icp_scale = ICP_CODE_BY_BAND[{band, 1'b0} +: 2];

endmodule
