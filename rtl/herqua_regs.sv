// Register port on reg_clk with a request and acknowledge transfer into clk.
module herqua_regs (
    // REGISTER PORT
    input  logic       reg_clk,
    input  logic       reg_rst_n,     // synchronised to reg_clk
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // CLK DOMAIN
    input  logic       clk,
    input  logic       rst_n,         // synchronised to clk
    input  logic [7:0] status,        // {band, busy, quad_error, cal_error, locked}
    output logic       pd,
    output logic       auto_recal,
    output logic       start,         // one clk cycle a start write
    output logic       override_en,
    output logic [3:0] override_band,
    output logic [3:0] lock_tol,
    output logic [3:0] loss_tol,
    output logic [7:0] lock_windows
);

    localparam logic [3:0] CTRL         = 4'h0;
    localparam logic [3:0] BAND         = 4'h1;
    localparam logic [3:0] LOCK_TOL     = 4'h2;
    localparam logic [3:0] LOCK_WINDOWS = 4'h3;
    localparam logic [3:0] STATUS       = 4'h4;

    localparam logic [1:0] CTRL_RESET    = 2'b00;
    localparam logic [4:0] BAND_RESET    = 5'h00;   // {override enable, band}
    localparam logic [7:0] TOL_RESET     = 8'h42;   // loss 4, lock 2 counts
    localparam logic [7:0] WINDOWS_RESET = 8'd1;   // one good window before locked

    // REGISTERS ON REG_CLK

    logic [1:0] ctrl_reg;
    logic       override_reg;
    logic [3:0] band_reg;
    logic [7:0] tol_reg, windows_reg;
    logic       start_pending, dirty;

    // Transfer: a snapshot of every register, held while req and ack differ.
    logic [22:0] snapshot;
    logic        snapshot_start;
    logic        req, ack_seen, req_seen, ack;
    logic        in_flight, send;

    herqua_sync ack_sync (
        .clk  (reg_clk),
        .rst_n(reg_rst_n),
        .d    (ack),
        .q    (ack_seen)
    );

    assign in_flight = req != ack_seen;
    assign send = !in_flight && (dirty || start_pending);

    always_ff @(posedge reg_clk or negedge reg_rst_n)
        if (!reg_rst_n) begin
            ctrl_reg       <= CTRL_RESET;
            {override_reg, band_reg} <= BAND_RESET;
            tol_reg        <= TOL_RESET;
            windows_reg    <= WINDOWS_RESET;
            start_pending  <= 1'b0;
            dirty          <= 1'b0;
            snapshot       <= {CTRL_RESET, BAND_RESET, TOL_RESET, WINDOWS_RESET};
            snapshot_start <= 1'b0;
            req            <= 1'b0;
        end else begin
            if (send) begin
                snapshot       <= {ctrl_reg, override_reg, band_reg, tol_reg, windows_reg};
                snapshot_start <= start_pending;
                req            <= !req;
            end

            // A write in the cycle of a send lands in the next transfer.
            dirty         <= (dirty && !send) || (reg_we && reg_addr < STATUS);
            start_pending <= (start_pending && !send) || (reg_we && reg_addr == CTRL && reg_wdata[2]);

            if (reg_we)
                case (reg_addr)
                    CTRL:         ctrl_reg    <= reg_wdata[1:0];
                    BAND:         {override_reg, band_reg} <= {reg_wdata[7], reg_wdata[3:0]};
                    LOCK_TOL:     tol_reg     <= reg_wdata;
                    LOCK_WINDOWS: windows_reg <= reg_wdata;
                    default: ;
                endcase
        end

    // READ BACK

    // Status bits are synchronised one by one. The band field can read torn
    // only while busy is set, because band is static otherwise.
    logic [7:0] status_seen;

    herqua_sync #(.WIDTH(8)) status_sync (
        .clk  (reg_clk),
        .rst_n(reg_rst_n),
        .d    (status),
        .q    (status_seen)
    );

    always_comb
        case (reg_addr)
            CTRL:         reg_rdata = {6'b0, ctrl_reg};
            BAND:         reg_rdata = {override_reg, 3'b0, band_reg};
            LOCK_TOL:     reg_rdata = tol_reg;
            LOCK_WINDOWS: reg_rdata = windows_reg;
            STATUS:       reg_rdata = status_seen;
            default:      reg_rdata = 8'h00;
        endcase

    // SETTINGS ON CLK

    herqua_sync req_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (req),
        .q    (req_seen)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ack           <= 1'b0;
            start         <= 1'b0;
            {pd, auto_recal} <= CTRL_RESET;
            override_en   <= BAND_RESET[4];
            override_band <= BAND_RESET[3:0];
            {loss_tol, lock_tol} <= TOL_RESET;
            lock_windows  <= WINDOWS_RESET;
        end else begin
            start <= 1'b0;
            if (req_seen != ack) begin
                ack   <= req_seen;
                start <= snapshot_start;
                {auto_recal, pd}     <= snapshot[22:21];
                override_en          <= snapshot[20];
                override_band        <= snapshot[19:16];
                {loss_tol, lock_tol} <= snapshot[15:8];
                lock_windows         <= snapshot[7:0];
            end
        end

endmodule
