// Start-up, quadrature-sign check, band search and lock detection on clk.
module herqua_sequencer #(
    parameter int START_CYCLES    = 128,    // bias and oscillator start, 1 us
    parameter int CHECK_CYCLES    = 64,
    parameter int OFF_CYCLES      = 32,
    parameter int BOOST_CYCLES    = 128,    // 1 us of boost on restart
    parameter int SETTLE_CYCLES   = 32,
    parameter int TIMEOUT_WINDOWS = 4,      // 8 us of count windows
    parameter int LOSS_WINDOWS    = 2,
    parameter int RETRIES         = 3,
    parameter int CAL_TOL         = 4,
    parameter int TARGET          = 512
) (
    input  logic        clk,
    input  logic        rst_n,

    // SETTINGS
    input  logic        pd_set,
    input  logic        auto_recal,
    input  logic        start,
    input  logic        override_en,
    input  logic [3:0]  override_band,
    input  logic [3:0]  lock_tol,
    input  logic [3:0]  loss_tol,
    input  logic [7:0]  lock_windows,

    // ANALOG FLAGS, SYNCHRONISED
    input  logic        qsign,
    input  logic        phase_ok,

    // COUNTER
    output logic        measure,
    input  logic        count_ready,
    input  logic        count_done,
    input  logic [11:0] count,

    // OUTPUTS
    output logic [3:0]  band,
    output logic        pd,
    output logic        osc_en,
    output logic        boost,
    output logic        hold,
    output logic        locked,
    output logic        cal_error,
    output logic        quad_error,
    output logic        busy
);

    typedef enum logic [3:0] {
        STANDBY, POWER_UP, CHECK, RESTART_OFF, RESTART_BOOST,
        SETTLE, SEARCH, ACQUIRE, LOCKED, CAL_ERROR, QUAD_ERROR
    } state_t;

    state_t      state;
    logic [7:0]  timer;
    logic [1:0]  retries;
    logic        wrong_sign;
    logic [2:0]  step;
    logic [3:0]  code, best_band;
    logic        accepted;
    logic [11:0] best_error;
    logic        pending, phase_bad;
    logic [8:0]  windows;
    logic [7:0]  good_run;
    logic [1:0]  bad_run;

    // COUNT ERROR
    logic        fast;
    logic [11:0] error;
    logic [8:0]  needed;
    logic [8:0]  timeout;

    assign fast    = count >= 12'(TARGET);
    assign error   = fast ? count - 12'(TARGET) : 12'(TARGET) - count;
    assign needed  = (lock_windows == 8'd0) ? 9'd1 : {1'b0, lock_windows};
    assign timeout = 9'(TIMEOUT_WINDOWS) + {1'b0, lock_windows};

    // OUTPUT DRIVE OF EACH STATE

    function automatic logic [3:0] drive(state_t s);   // {pd, osc_en, boost, hold}
        case (s)
            STANDBY:       return 4'b1001;
            RESTART_OFF:   return 4'b0001;
            RESTART_BOOST: return 4'b0111;
            ACQUIRE,
            LOCKED:        return 4'b0100;
            default:       return 4'b0101;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= STANDBY;
            {pd, osc_en, boost, hold} <= drive(STANDBY);
            band       <= 4'd8;
            timer      <= '0;
            retries    <= '0;
            wrong_sign <= 1'b0;
            step       <= '0;
            code       <= '0;
            best_band  <= '0;
            accepted   <= 1'b0;
            best_error <= '1;
            measure    <= 1'b0;
            pending    <= 1'b0;
            phase_bad  <= 1'b0;
            windows    <= '0;
            good_run   <= '0;
            bad_run    <= '0;
            locked     <= 1'b0;
            cal_error  <= 1'b0;
            quad_error <= 1'b0;
            busy       <= 1'b0;
        end else begin : step_logic
            state_t      next;
            logic [3:0]  trial;
            logic [3:0]  chosen;
            logic [11:0] chosen_error;
            logic        good, lost;
            logic [7:0]  good_next;
            logic [1:0]  bad_next;
            logic        new_search;

            next       = state;
            new_search = 1'b0;
            measure    <= 1'b0;
            timer      <= timer + 8'd1;

            // Count windows of the search and the lock detector
            if (count_ready && !pending && (state == SEARCH || state == ACQUIRE || state == LOCKED)) begin
                measure   <= 1'b1;
                pending   <= 1'b1;
                phase_bad <= 1'b0;
            end else if (pending && !phase_ok)
                phase_bad <= 1'b1;

            case (state)
                STANDBY:
                    if (!pd_set) begin
                        retries <= '0;
                        next = POWER_UP;
                    end

                POWER_UP:
                    if (timer == 8'(START_CYCLES - 1)) begin
                        wrong_sign <= 1'b0;
                        next = CHECK;
                    end

                CHECK: begin
                    wrong_sign <= wrong_sign | qsign;
                    if (timer == 8'(CHECK_CYCLES - 1)) begin
                        if (wrong_sign || qsign) begin
                            if (retries == 2'(RETRIES))
                                next = QUAD_ERROR;
                            else begin
                                retries <= retries + 2'd1;
                                next = RESTART_OFF;
                            end
                        end else if (override_en) begin
                            band <= override_band;
                            next = ACQUIRE;
                        end else begin
                            new_search = 1'b1;
                            next = SETTLE;
                        end
                    end
                end

                RESTART_OFF:
                    if (timer == 8'(OFF_CYCLES - 1))
                        next = RESTART_BOOST;

                RESTART_BOOST:
                    if (timer == 8'(BOOST_CYCLES - 1)) begin
                        wrong_sign <= 1'b0;
                        next = CHECK;
                    end

                SETTLE:
                    if (timer == 8'(SETTLE_CYCLES - 1))
                        next = SEARCH;

                // Four binary steps towards the band at or just above the
                // target, then the neighbour on the far side of the target.
                // The nearest band counted is kept.
                SEARCH:
                    if (count_done && pending) begin
                        pending      <= 1'b0;
                        chosen       = best_band;
                        chosen_error = best_error;
                        if (error < best_error) begin
                            chosen       = band;
                            chosen_error = error;
                        end
                        best_band  <= chosen;
                        best_error <= chosen_error;

                        trial = code;
                        if (step < 3'd4 && fast) begin
                            trial = band;
                            accepted <= 1'b1;
                        end
                        code <= trial;

                        if (step < 3'd3) begin
                            band <= trial | (4'd4 >> step);
                            step <= step + 3'd1;
                            next = SETTLE;
                        end else if (step == 3'd3 && !(trial == 4'd15 && (accepted || fast))) begin
                            band <= (accepted || fast) ? trial + 4'd1 : 4'd0;
                            step <= 3'd4;
                            next = SETTLE;
                        end else begin
                            band <= chosen;
                            if (chosen_error > 12'(CAL_TOL))
                                next = CAL_ERROR;
                            else
                                next = ACQUIRE;
                        end
                    end

                // A wrong sign restarts the oscillator first, also while locked.
                ACQUIRE, LOCKED:
                    if (qsign) begin
                        retries <= retries + 2'd1;
                        if (retries == 2'(RETRIES))
                            next = QUAD_ERROR;
                        else
                            next = RESTART_OFF;
                    end else if (count_done && pending) begin
                        pending <= 1'b0;
                        if (state == ACQUIRE) begin
                            good      = error <= {8'd0, lock_tol} && !phase_bad && phase_ok;
                            good_next = good ? good_run + 8'd1 : 8'd0;
                            good_run  <= good_next;
                            windows   <= windows + 9'd1;
                            if ({1'b0, good_next} >= needed) begin
                                retries <= '0;
                                bad_run <= '0;
                                next = LOCKED;
                            end else if (windows + 9'd1 >= timeout)
                                next = CAL_ERROR;
                        end else begin
                            bad_next = (phase_bad || !phase_ok) ? bad_run + 2'd1 : 2'd0;
                            bad_run  <= bad_next;
                            lost     = error > {8'd0, loss_tol} || bad_next >= 2'(LOSS_WINDOWS);
                            if (lost && auto_recal) begin
                                new_search = 1'b1;
                                next = SETTLE;
                            end else if (lost)
                                next = ACQUIRE;
                        end
                    end

                default: ;
            endcase

            // Search from the middle band
            if (new_search) begin
                step       <= '0;
                code       <= '0;
                accepted   <= 1'b0;
                best_error <= '1;
                band       <= 4'd8;
            end

            // Power-down and start take every state
            if (pd_set)
                next = STANDBY;
            else if (start && state != STANDBY) begin
                retries <= '0;
                next = POWER_UP;
            end

            if (next != state) begin
                state   <= next;
                timer   <= '0;
                pending <= 1'b0;
                {pd, osc_en, boost, hold} <= drive(next);
                if (next == ACQUIRE) begin
                    windows  <= '0;
                    good_run <= '0;
                end
            end

            locked     <= next == LOCKED;
            cal_error  <= next == CAL_ERROR;
            quad_error <= next == QUAD_ERROR;
            busy       <= next != STANDBY && next != LOCKED && next != CAL_ERROR && next != QUAD_ERROR;
        end

endmodule
