// Band counter for both edges of fb_half over a fixed window of clk cycles.
module herqua_counter #(
    parameter int WINDOW   = 256,
    parameter int WATCHDOG = 16
) (
    input  logic        clk,
    input  logic        rst_n,        // synchronised to clk
    input  logic        fb_rst_n,     // raw rst_n for the fb_half flops
    input  logic        fb_half,
    input  logic        measure,
    output logic        ready,
    output logic        done,
    output logic [11:0] count
);

    // FB_HALF DOMAIN

    // The fb_half flops are released straight from rst_n. The gate is low
    // through reset, so no flop can change on the first edge after release.
    logic        gate;
    logic [1:0]  rise_gate, fall_gate;
    logic [11:0] rise_count, fall_count;

    always_ff @(posedge fb_half or negedge fb_rst_n)
        if (!fb_rst_n) begin
            rise_gate  <= '0;
            rise_count <= '0;
        end else begin
            rise_gate <= {rise_gate[0], gate};
            if (rise_gate[1])
                rise_count <= rise_count + 12'd1;
        end

    always_ff @(negedge fb_half or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fall_gate  <= '0;
            fall_count <= '0;
        end else begin
            fall_gate <= {fall_gate[0], gate};
            if (fall_gate[1])
                fall_count <= fall_count + 12'd1;
        end

    // CLK DOMAIN

    logic gate_ack;

    herqua_sync ack_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (rise_gate[1] | fall_gate[1]),
        .q    (gate_ack)
    );

    // The counters are read only while both gates are seen closed, so they
    // are static when sampled and need no synchroniser of their own.
    logic [11:0] total, base;
    assign total = rise_count + fall_count;

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} window_t;
    window_t     window;
    logic [8:0]  timer;
    logic        opened;

    assign ready = (window == IDLE) && !measure;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window <= IDLE;
            gate   <= 1'b0;
            timer  <= '0;
            opened <= 1'b0;
            base   <= '0;
            count  <= '0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;
            case (window)
                IDLE:
                    if (measure) begin
                        base   <= total;
                        gate   <= 1'b1;
                        timer  <= '0;
                        opened <= 1'b0;
                        window <= OPEN;
                    end

                OPEN: begin
                    timer  <= timer + 9'd1;
                    opened <= opened | gate_ack;
                    if (timer == 9'(WINDOW - 1)) begin
                        gate   <= 1'b0;
                        timer  <= '0;
                        window <= CLOSE;
                    end
                end

                // Watchdog: a gate that never opened, or never closes because
                // fb_half stopped, reads as a count of zero.
                default: begin
                    timer <= timer + 9'd1;
                    if (!opened || !gate_ack || timer == 9'(WATCHDOG - 1)) begin
                        count  <= (opened && !gate_ack) ? total - base : 12'd0;
                        done   <= 1'b1;
                        window <= IDLE;
                    end
                end
            endcase
        end

endmodule
