// -----------------------------------------------------------------------------
// dll_ctrl.sv  band search, lock detection and registers
// -----------------------------------------------------------------------------

module dll_ctrl #(
    parameter int WAIT_CYCLES = 16,
    parameter int READS       = 8,
    parameter int MAJORITY    = 5,
    parameter int LOCK_READS  = 64,
    parameter int BAD_READS   = 4,
    parameter int MAX_PASSES  = 4,
    parameter int CAL_WAIT    = 4,
    parameter int CAL_READS   = 7
) (
    input  logic       clk_div,
    input  logic       rst_n,

    input  logic [7:0] samp,
    input  logic       vlo,
    input  logic       vhi,
    input  logic       samp_dqs,

    input  logic [1:0] addr,
    // wdata[6] is not used
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       wr,
    output logic [7:0] rdata,

    output logic [1:0] band,
    output logic       preset,
    output logic       arm,
    output logic [5:0] code,
    output logic       locked,
    output logic       loss_of_lock,
    output logic       search_fail,
    output logic       cal_en
);

    // -------------------------------------------------------------------------
    // Register map and states
    // -------------------------------------------------------------------------
    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_CODE   = 2'd1;
    localparam logic [1:0] ADDR_STATUS = 2'd2;
    localparam logic [1:0] ADDR_CAL    = 2'd3;

    typedef enum logic [2:0] {
        IDLE         = 3'd0,
        SETTLE       = 3'd1,
        VOTE         = 3'd2,
        TRACK        = 3'd3,
        LOCK         = 3'd4,
        FAIL_HIGH    = 3'd5,
        FAIL_LOW     = 3'd6,
        FAIL_NO_LOCK = 3'd7
    } state_t;

    localparam int COUNT_BITS = $clog2(WAIT_CYCLES + READS + LOCK_READS + 1);
    localparam int PASS_BITS  = $clog2(MAX_PASSES + 1);
    localparam int VOTE_BITS  = $clog2(READS + 1);
    localparam int BAD_BITS   = $clog2(BAD_READS + 1);

    localparam logic [COUNT_BITS-1:0] LAST_WAIT = COUNT_BITS'(WAIT_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] LAST_READ = COUNT_BITS'(READS - 1);
    localparam logic [COUNT_BITS-1:0] LAST_GOOD = COUNT_BITS'(LOCK_READS - 1);
    localparam logic [BAD_BITS-1:0]   LAST_BAD  = BAD_BITS'(BAD_READS - 1);
    localparam logic [PASS_BITS-1:0]  LAST_PASS = PASS_BITS'(MAX_PASSES - 1);
    localparam logic [VOTE_BITS-1:0]  NEEDED    = VOTE_BITS'(MAJORITY);

    // -------------------------------------------------------------------------
    // Reset release synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Window flag synchronisers
    // -------------------------------------------------------------------------
    // vlo and vhi come from free-running comparators on vctrl, so they are
    // asynchronous to clk_div. samp is already retimed into clk_div by tapsamp.
    // The flags are ignored while vctrl is preset, so the synchronisers are held
    // clear then and never keep a comparator output from before power-up.
    logic [1:0] vlo_sync, vhi_sync;
    logic       flag_low, flag_high;

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            vlo_sync <= 2'b00;
            vhi_sync <= 2'b00;
        end else if (preset) begin
            vlo_sync <= 2'b00;
            vhi_sync <= 2'b00;
        end else begin
            vlo_sync <= {vlo_sync[0], vlo};
            vhi_sync <= {vhi_sync[0], vhi};
        end
    end

    assign flag_low  = vlo_sync[1];
    assign flag_high = vhi_sync[1];

    // -------------------------------------------------------------------------
    // Tap word decoder
    // -------------------------------------------------------------------------
    logic one_period, short_line, near_long, far_long;

    dll_ctrl_decode decode (
        .samp       (samp),
        .short_line (short_line),
        .one_period (one_period),
        .near_long  (near_long),
        .far_long   (far_long)
    );

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic       enable, override;
    logic [1:0] manual_band;
    logic [5:0] code_reg, offset;
    logic       calibrated, cal_fail;
    logic       write_ctrl, write_code, write_status, write_cal;
    logic       stop_request, restart_request;
    state_t     state;

    assign write_ctrl   = wr && addr == ADDR_CTRL;
    assign write_code   = wr && addr == ADDR_CODE;
    assign write_status = wr && addr == ADDR_STATUS;
    assign write_cal    = wr && addr == ADDR_CAL;

    // While enabled, a write restarts the search only if it changes the band in
    // use: override set with a manual band other than the present one, or
    // override cleared, which hands the band back to the search. The manual
    // band field has no effect while override stays clear.
    assign stop_request    = write_ctrl && !wdata[0];
    assign restart_request = write_ctrl && enable && wdata[0] &&
                             (wdata[3] ? wdata[2:1] != band : override);

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            enable      <= 1'b1;
            manual_band <= 2'd3;
            override    <= 1'b0;
            code_reg    <= 6'd0;
        end else begin
            if (write_ctrl) begin
                enable      <= wdata[0];
                manual_band <= wdata[2:1];
                override    <= wdata[3];
            end
            if (write_code) code_reg <= wdata[5:0];
        end
    end

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) rdata <= 8'd0;
        else begin
            case (addr)
                ADDR_CTRL:   rdata <= {4'd0, override, manual_band, enable};
                ADDR_CODE:   rdata <= {2'd0, code_reg};
                ADDR_STATUS: rdata <= {state, band, search_fail, loss_of_lock, locked};
                ADDR_CAL:    rdata <= {calibrated, cal_fail, offset};
                default:     rdata <= 8'd0;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] count;
    logic [VOTE_BITS-1:0]  short_votes, near_votes, far_votes;
    logic [VOTE_BITS-1:0]  short_total, near_total, far_total;
    logic [BAD_BITS-1:0]   bad_count;
    logic [PASS_BITS-1:0]  passes;
    logic [1:0]            first_band;
    logic                  accept, above_range, flag, lost, leave_lock;

    // A line long by under T/7 is kept in every band, because the PFD still
    // pairs fb with the right ref edge once armed.
    assign first_band  = override ? manual_band : 2'd3;
    assign short_total = short_votes + VOTE_BITS'(short_line);
    assign near_total  = near_votes + VOTE_BITS'(near_long);
    assign far_total   = far_votes + VOTE_BITS'(far_long);
    assign accept      = short_total + near_total >= NEEDED;

    // Band 0 is the fastest band, so a line there still long beyond 8T/7 at the
    // preset means the input is above range. A band 0 read as under T/2 or split
    // at 8T/7 is searched again instead.
    assign above_range = !override && band == 2'd0 && far_total >= NEEDED;
    assign flag        = flag_low || flag_high;
    assign lost        = flag || (!one_period && bad_count == LAST_BAD);

    // every way out of LOCK
    assign leave_lock  = state == LOCK && (stop_request || restart_request || lost);

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n)                      loss_of_lock <= 1'b0;
        else if (leave_lock)               loss_of_lock <= 1'b1;
        else if (write_status && wdata[1]) loss_of_lock <= 1'b0;
    end

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            band        <= 2'd3;
            preset      <= 1'b1;
            arm         <= 1'b0;
            count       <= '0;
            short_votes <= '0;
            near_votes  <= '0;
            far_votes   <= '0;
            bad_count   <= '0;
            passes      <= '0;
            locked      <= 1'b0;
            search_fail <= 1'b0;
        end else begin
            if (stop_request) begin
                state       <= IDLE;
                preset      <= 1'b1;
                arm         <= 1'b0;
                locked      <= 1'b0;
                search_fail <= 1'b0;
            end else if (restart_request) begin
                state       <= SETTLE;
                band        <= wdata[3] ? wdata[2:1] : 2'd3;
                preset      <= 1'b1;
                arm         <= 1'b0;
                locked      <= 1'b0;
                search_fail <= 1'b0;
                count       <= '0;
                passes      <= '0;
            end else begin
                case (state)

                    // disabled, vctrl held at the preset
                    IDLE: begin
                        preset <= 1'b1;
                        arm    <= 1'b0;
                        if (enable) begin
                            state  <= SETTLE;
                            band   <= first_band;
                            count  <= '0;
                            passes <= '0;
                        end
                    end

                    // preset settling in this band
                    SETTLE: begin
                        if (count == LAST_WAIT) begin
                            state       <= VOTE;
                            count       <= '0;
                            short_votes <= '0;
                            near_votes  <= '0;
                            far_votes   <= '0;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end

                    // majority of the reads in this band
                    VOTE: begin
                        short_votes <= short_total;
                        near_votes  <= near_total;
                        far_votes   <= far_total;
                        count       <= count + 1'b1;
                        if (count == LAST_READ) begin
                            count <= '0;
                            if (accept) begin
                                state     <= TRACK;
                                preset    <= 1'b0;
                                arm       <= 1'b1;
                                bad_count <= '0;
                            end else if (!override && band != 2'd0) begin
                                state <= SETTLE;
                                band  <= band - 1'b1;
                            end else if (above_range) begin
                                state       <= FAIL_HIGH;
                                search_fail <= 1'b1;
                            end else if (passes == LAST_PASS) begin
                                state       <= FAIL_NO_LOCK;
                                search_fail <= 1'b1;
                            end else begin
                                state  <= SETTLE;
                                band   <= first_band;
                                passes <= passes + 1'b1;
                            end
                        end
                    end

                    // armed, counting one-period reads
                    TRACK, LOCK: begin
                        if (flag_high && band == 2'd0) begin
                            state       <= FAIL_HIGH;
                            preset      <= 1'b1;
                            arm         <= 1'b0;
                            locked      <= 1'b0;
                            search_fail <= 1'b1;
                        end else if (flag_low && band == 2'd3) begin
                            state       <= FAIL_LOW;
                            preset      <= 1'b1;
                            arm         <= 1'b0;
                            locked      <= 1'b0;
                            search_fail <= 1'b1;
                        end else if (lost) begin
                            state  <= SETTLE;
                            band   <= first_band;
                            preset <= 1'b1;
                            arm    <= 1'b0;
                            locked <= 1'b0;
                            count  <= '0;
                            if (state == TRACK) begin
                                if (passes == LAST_PASS) begin
                                    state       <= FAIL_NO_LOCK;
                                    search_fail <= 1'b1;
                                end else begin
                                    passes <= passes + 1'b1;
                                end
                            end
                        end else if (!one_period) begin
                            bad_count <= bad_count + 1'b1;
                            count     <= '0;
                        end else begin
                            bad_count <= '0;
                            if (state == TRACK) begin
                                count <= count + 1'b1;
                                if (count == LAST_GOOD) begin
                                    state  <= LOCK;
                                    locked <= 1'b1;
                                    passes <= '0;
                                end
                            end
                        end
                    end

                    // search failed, vctrl parked at the preset until disabled or
                    // the band in use is changed
                    FAIL_HIGH, FAIL_LOW, FAIL_NO_LOCK: begin
                        preset <= 1'b1;
                        arm    <= 1'b0;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Strobe zero calibration
    // -------------------------------------------------------------------------
    // After every entry into LOCK, and on a write of CAL with bit 7 set while
    // locked, code sweeps all 64 codes from where it stands, one code a step, and
    // dqsarb reads whether the strobe rises before ref. A code's reads start
    // CAL_WAIT cycles after it steps, because a new code reaches the strobe within
    // a period and dqsarb's decision reaches samp_dqs two clk_div edges later.
    // The sweep reads 65 codes so that every step round the circle is seen once.
    // CAL_READS must be odd, so that the majority is never a tie
    localparam int CAL_COUNT_BITS = $clog2(CAL_WAIT + CAL_READS + 1);
    localparam int CAL_VOTE_BITS  = $clog2(CAL_READS + 1);
    localparam int SWEEP_CODES    = 65;
    localparam int HALF_MIN       = 29;
    localparam int HALF_MAX       = 35;

    localparam logic [CAL_COUNT_BITS-1:0] CAL_LAST  = CAL_COUNT_BITS'(CAL_WAIT + CAL_READS - 1);
    localparam logic [CAL_COUNT_BITS-1:0] CAL_READ  = CAL_COUNT_BITS'(CAL_WAIT);
    localparam logic [CAL_VOTE_BITS-1:0]  CAL_NEED  = CAL_VOTE_BITS'(CAL_READS / 2 + 1);
    localparam logic [6:0]                LAST_CODE = 7'(SWEEP_CODES - 1);

    logic [CAL_COUNT_BITS-1:0] cal_count;
    logic [CAL_VOTE_BITS-1:0]  cal_votes, cal_total;
    logic [6:0]                swept;
    logic [1:0]                falls, rises;
    logic [5:0]                fall_code, rise_code, half, target, ahead;
    logic                      was_lock, cal_start, read_high, last_high, fall, rise;

    assign cal_start = state == LOCK && (!was_lock || (write_cal && wdata[7]));
    assign cal_total = cal_votes + CAL_VOTE_BITS'(samp_dqs);
    assign read_high = cal_total >= CAL_NEED;
    assign fall      = swept != 7'd0 && last_high && !read_high;
    assign rise      = swept != 7'd0 && !last_high && read_high;
    assign half      = rise_code - fall_code;

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) was_lock <= 1'b0;
        else          was_lock <= state == LOCK;
    end

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            cal_en     <= 1'b0;
            calibrated <= 1'b0;
            cal_fail   <= 1'b0;
            offset     <= 6'd0;
            cal_count  <= '0;
            cal_votes  <= '0;
            swept      <= 7'd0;
            falls      <= 2'd0;
            rises      <= 2'd0;
            fall_code  <= 6'd0;
            rise_code  <= 6'd0;
            last_high  <= 1'b0;
        end else if (state != LOCK) begin
            cal_en     <= 1'b0;
            calibrated <= 1'b0;
            swept      <= 7'd0;
        end else if (cal_start) begin
            cal_en     <= 1'b1;
            calibrated <= 1'b0;
            cal_fail   <= 1'b0;
            cal_count  <= '0;
            cal_votes  <= '0;
            swept      <= 7'd0;
            falls      <= 2'd0;
            rises      <= 2'd0;
        end else if (cal_en) begin
            cal_count <= cal_count + 1'b1;
            if (cal_count >= CAL_READ) cal_votes <= cal_total;

            // end of a code's reads
            if (cal_count == CAL_LAST) begin
                cal_count <= '0;
                cal_votes <= '0;
                last_high <= read_high;
                swept     <= swept + 1'b1;
                if (fall) begin
                    fall_code <= code;
                    if (falls != 2'd2) falls <= falls + 1'b1;
                end
                if (rise) begin
                    rise_code <= code;
                    if (rises != 2'd2) rises <= rises + 1'b1;
                end
                if (swept == LAST_CODE) begin
                    cal_en <= 1'b0;
                end
            end
        end else if (swept == 7'(SWEEP_CODES)) begin
            swept <= 7'd0;
            if (falls == 2'd1 && rises == 2'd1 && half >= 6'(HALF_MIN) && half <= 6'(HALF_MAX)) begin
                calibrated <= 1'b1;
                offset     <= fall_code;
            end else begin
                cal_fail <= 1'b1;
                offset   <= 6'd0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Interpolator code
    // -------------------------------------------------------------------------
    // code moves one code a clk_div cycle, the shorter way round, so that every
    // change moves the strobe by one LSB. The sweep steps it after each code's
    // reads, except after the last.
    assign target = calibrated ? code_reg + offset : code_reg;
    assign ahead  = target - code;

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            code <= 6'd0;
        end else if (cal_en) begin
            if (!cal_start && cal_count == CAL_LAST && swept != LAST_CODE) code <= code + 1'b1;
        end else if (!cal_start && swept == 7'd0 && ahead != 6'd0) begin
            code <= ahead[5] ? code - 1'b1 : code + 1'b1;
        end
    end

endmodule

// -----------------------------------------------------------------------------
// Tap word decoder
// -----------------------------------------------------------------------------

// samp[k] is tap k at the ref edge for k = 1..7 and samp[0] is fb, high when
// the line is short. samp[4] sits on an edge at one period and is not used.
//
//   taps 7..5   taps 3..1   fb   line            class
//   000         000         1    T/2 to 4T/7     short
//   100         000         1    4T/7 to 2T/3    short
//   110         000         1    2T/3 to 4T/5    short
//   111         000         1    4T/5 to T       one period, short
//   111         000         0    T to 8T/7       one period, long
//   000         000         0    under T/2       none
//   any other word               8T/7 to 5T/2    far long
//
// Every line from T/2 to 5T/2 that is not listed has one of taps 1 to 3 high,
// or taps 7 to 5 reading 011, so it reads as far long. Only a line under T/2
// leaves every tap and fb low. The classes are written as gates rather than a
// casez, so that an unknown tap sample stays unknown in simulation instead of
// falling through to far long.
/* verilator lint_off DECLFILENAME */
module dll_ctrl_decode (
    // samp[4] is not used
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] samp,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       short_line,
    output logic       one_period,
    output logic       near_long,
    output logic       far_long
);
/* verilator lint_on DECLFILENAME */

    logic [2:0] upper, lower;
    logic       fb, lower_clear, upper_full, upper_rising, blank;

    assign upper = samp[7:5];
    assign lower = samp[3:1];
    assign fb    = samp[0];

    assign lower_clear  = ~|lower;
    assign upper_full   = &upper;
    assign upper_rising = ~upper[0] & (upper[2] | ~upper[1]);
    assign blank        = ~fb & lower_clear & ~|upper;

    assign short_line = fb & lower_clear & (upper_rising | upper_full);
    assign one_period = lower_clear & upper_full;
    assign near_long  = ~fb & lower_clear & upper_full;
    assign far_long   = ~(short_line | one_period | blank);

endmodule
