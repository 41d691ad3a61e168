// ----------------------------------------------------------------------------
//  snib_seq.sv    calibration and lock detect sequence
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module snib_seq #(
    parameter int START_CYCLES    = 200,
    parameter int SEARCH_SETTLE   = 24,
    parameter int SEARCH_WINDOW   = 256,
    parameter int SEARCH_TARGET   = 2048,
    parameter int STEP_TOP        = 26,
    parameter int STEP_BOTTOM     = 17,
    parameter int TRIM_SETTLE     = 30,
    parameter int TRIM_WINDOW     = 512,
    parameter int READ_CYCLES     = 10,
    parameter int RELEASE_CYCLES  = 32,
    parameter int PUMP_LEAD       = 2,
    parameter int ACQUIRE_CYCLES  = 300,
    parameter int LOCK_WINDOW     = 64,
    parameter int LOCK_WINDOWS    = 4,
    parameter int CHECK_SLACK     = 12,
    parameter int FINE_BITS       = 14,
    parameter int COUNT_BITS      = 10
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  start,
    input  logic                  manual,
    input  logic                  auto_recal,
    input  logic                  restart,

    input  logic [FINE_BITS-1:0]  fine,
    input  logic                  slip,
    input  logic [COUNT_BITS-1:0] coarse_now,
    output logic                  fine_clear,
    output logic                  fine_enable,
    output logic                  count_run,

    output logic                  trim_start,
    output logic [FINE_BITS-1:0]  n_lo,
    output logic [FINE_BITS-1:0]  n_hi,
    input  logic                  trim_done,
    input  logic                  trim_no_span,
    input  logic                  trim_move_up,
    input  logic                  trim_move_down,
    input  logic                  trim_fail,
    input  logic                  trim_thin,
    input  logic [5:0]            trim_margin,
    input  logic [3:0]            trim_code,

    output logic [3:0]            band,
    output logic [3:0]            trim,
    output logic                  cal_lo,
    output logic                  cal_mid,
    output logic                  cal_hi,
    output logic                  cp_en,
    output logic                  en,
    output logic                  lock,
    output logic                  cal_done,
    output logic                  cal_fail,
    output logic                  lol_set,
    output logic [15:0]           count,
    output logic [7:0]            kmeas,
    output logic                  count_idle
);

    // ------------------------------------------------------------------------
    //  States
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        S_START, S_SEARCH, S_NEAREST, S_TRIM_LO, S_TRIM_HI, S_TRIM_CALC,
        S_RELEASE, S_ACQUIRE, S_DETECT, S_LOCKED, S_FAIL
    } state_t;

    typedef enum logic [1:0] {
        M_SETTLE, M_RUN, M_READ
    } phase_t;

    localparam logic [3:0]  TRIM_START  = 4'd8;
    localparam logic [3:0]  BAND_START  = 4'd8;
    localparam int          LOCK_FINE   = 8 * LOCK_WINDOW;

    state_t                  state;
    phase_t                  phase;
    logic [9:0]              timer;
    logic [1:0]              bit_index;
    logic                    last_kept;
    logic [FINE_BITS-1:0]    last_count;
    logic                    second;
    logic [2:0]              good;
    logic [COUNT_BITS-1:0]   coarse_start;
    logic [COUNT_BITS-1:0]   coarse;
    logic signed [17:0]      mismatch;
    logic                    consistent;
    logic [FINE_BITS-1:0]    fine_distance;
    logic [FINE_BITS-1:0]    last_distance;
    logic                    measuring;
    logic                    measured;
    logic                    window_good;
    logic [3:0]              kept_band;
    logic [FINE_BITS-1:0]    count_upper;
    logic [FINE_BITS-1:0]    count_lower;
    logic                    take_upper;
    logic [3:0]              near_band;
    logic [FINE_BITS-1:0]    near_count;
    logic [FINE_BITS:0]      difference;
    logic                    compare_clk;
    logic                    capture;
    logic                    capture_clk;
    logic                    usable;
    logic                    at_end;
    logic                    keep_first;
    logic [3:0]              first_band;
    logic [3:0]              first_code;
    logic [5:0]              first_margin;
    logic                    first_usable;

    // ------------------------------------------------------------------------
    //  Window
    // ------------------------------------------------------------------------

    function automatic logic [FINE_BITS-1:0] distance(input logic [FINE_BITS-1:0] value);
        return (value >= FINE_BITS'(SEARCH_TARGET)) ? value - FINE_BITS'(SEARCH_TARGET)
                                                    : FINE_BITS'(SEARCH_TARGET) - value;
    endfunction

    assign measuring = (state == S_SEARCH) || (state == S_NEAREST) || (state == S_TRIM_LO)
                    || (state == S_TRIM_HI) || (state == S_DETECT) || (state == S_LOCKED);

    assign fine_clear  = measuring && phase == M_SETTLE && timer == 0;
    assign fine_enable = measuring && phase == M_RUN;
    assign measured    = measuring && phase == M_READ && timer == 0;

    // Every window's fine count must agree with the fb counter. A stopped
    // divider leaves the Johnson state still, which unwraps to exactly eight
    // steps a cycle and would otherwise read as 3.2 GHz. The comparison is
    // pipelined through the read cycles, while both counts stand still, and
    // its clock is gated off while a window runs.
    assign consistent = (mismatch >= -CHECK_SLACK) && (mismatch <= CHECK_SLACK);
    assign count_idle = !(measuring && phase == M_RUN);

    snib_clock_gate u_compare_gate (.clk(clk), .enable(count_idle), .gated_clk(compare_clk));

    always_ff @(posedge compare_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse        <= '0;
            mismatch      <= '0;
            fine_distance <= '0;
        end else begin
            coarse        <= coarse_now - coarse_start;
            mismatch      <= $signed({4'b0, fine}) - $signed({3'b0, coarse, 3'b0});
            fine_distance <= distance(fine);
        end
    end

    assign window_good = consistent && !slip
                      && fine >= FINE_BITS'(LOCK_FINE - 1) && fine <= FINE_BITS'(LOCK_FINE + 1);

    // ------------------------------------------------------------------------
    //  Nearest band
    // ------------------------------------------------------------------------

    // The search keeps the highest code still at or above 3.2 GHz. Its
    // neighbour across 3.2 GHz is one code up, and one of the two was
    // measured in the last search step.
    assign kept_band   = last_kept ? band - 4'd1 : band;
    assign count_upper = last_kept ? last_count : fine;
    assign count_lower = last_kept ? fine : last_count;
    assign take_upper  = last_kept ? last_distance <= fine_distance : fine_distance <= last_distance;
    assign near_band   = take_upper ? kept_band : kept_band + 4'd1;
    assign near_count  = take_upper ? count_upper : count_lower;

    // end-band check
    function automatic logic off_end(input logic [3:0] code, input logic [FINE_BITS-1:0] value);
        return (code == 4'd0  && value < FINE_BITS'(SEARCH_TARGET - STEP_TOP))
            || (code == 4'd15 && value > FINE_BITS'(SEARCH_TARGET + STEP_BOTTOM));
    endfunction

    // ------------------------------------------------------------------------
    //  Band choice after the trim
    // ------------------------------------------------------------------------

    // A band that misses the quarter moves once. Where neither band holds
    // the quarter, the one with 3.2 GHz deeper inside is kept, provided its
    // code is in range and it is not thin. The first band's code and margin
    // are held, so going back to it takes no further window.
    assign usable     = !trim_fail && !trim_thin;
    assign at_end     = (trim_move_up && band == 4'd15) || (trim_move_down && band == 4'd0);
    assign keep_first = second && first_usable && (!usable || first_margin > trim_margin);

    // ------------------------------------------------------------------------
    //  Captured counts
    // ------------------------------------------------------------------------

    assign capture = fine_clear || measured || trim_start || (state == S_TRIM_CALC && trim_done);

    snib_clock_gate u_capture_gate (.clk(clk), .enable(capture), .gated_clk(capture_clk));

    always_ff @(posedge capture_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_start  <= '0;
            count         <= '0;
            last_count    <= '0;
            last_distance <= '0;
            last_kept     <= 1'b0;
            n_lo          <= '0;
            n_hi          <= '0;
            difference    <= '0;
            kmeas         <= '0;
            first_band    <= '0;
            first_code    <= '0;
            first_margin  <= '0;
            first_usable  <= 1'b0;
        end else begin
            if (fine_clear)
                coarse_start <= coarse_now;

            if (measured) begin
                count <= 16'(fine);
                case (state)
                    S_SEARCH: begin
                        last_count    <= fine;
                        last_distance <= fine_distance;
                        last_kept     <= fine >= FINE_BITS'(SEARCH_TARGET);
                    end
                    S_TRIM_LO: n_lo <= fine;
                    S_TRIM_HI: n_hi <= fine;
                    default: ;
                endcase
            end

            if (trim_start)
                difference <= {1'b0, n_hi} - {1'b0, n_lo};

            if (state == S_TRIM_CALC && trim_done) begin
                kmeas <= difference[FINE_BITS] ? 8'd0 : (difference > 255) ? 8'd255 : difference[7:0];
                if (!second) begin
                    first_band   <= band;
                    first_code   <= trim_code;
                    first_margin <= trim_margin;
                    first_usable <= usable;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_START;
            phase         <= M_SETTLE;
            timer         <= 10'(START_CYCLES - 1);
            bit_index     <= 2'd3;
            second        <= 1'b0;
            good          <= '0;
            count_run     <= 1'b0;
            trim_start    <= 1'b0;
            band          <= BAND_START;
            trim          <= TRIM_START;
            lock          <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            lol_set       <= 1'b0;
        end else begin
            trim_start <= 1'b0;
            lol_set    <= 1'b0;

            if (timer != 0)
                timer <= timer - 1'b1;

            // window phases
            if (measuring) begin
                case (phase)
                    M_SETTLE: if (timer == 0) begin
                        count_run <= 1'b1;
                        phase     <= M_RUN;
                        timer     <= (state == S_TRIM_LO || state == S_TRIM_HI) ? 10'(TRIM_WINDOW - 1)
                                   : (state == S_DETECT || state == S_LOCKED) ? 10'(LOCK_WINDOW - 1)
                                   : 10'(SEARCH_WINDOW - 1);
                    end
                    M_RUN: if (timer == 0) begin
                        count_run <= 1'b0;
                        phase     <= M_READ;
                        timer     <= 10'(READ_CYCLES - 1);
                    end
                    default: if (timer == 0)
                        phase <= M_SETTLE;
                endcase
            end

            case (state)
                S_START: if (timer == 0) begin
                    if (manual) begin
                        state <= S_RELEASE;
                        timer <= 10'(RELEASE_CYCLES - 1);
                    end else begin
                        state     <= S_SEARCH;
                        band      <= BAND_START;
                        trim      <= TRIM_START;
                        bit_index <= 2'd3;
                        timer     <= 10'(SEARCH_SETTLE - 1);
                    end
                end

                // successive approximation, MSB first
                S_SEARCH: if (measured) begin
                    timer <= 10'(SEARCH_SETTLE - 1);
                    if (!consistent) begin
                        state <= S_FAIL;
                    end else if (bit_index != 0) begin
                        if (fine < FINE_BITS'(SEARCH_TARGET))
                            band[bit_index] <= 1'b0;
                        band[bit_index - 1'b1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                    end else if (fine >= FINE_BITS'(SEARCH_TARGET) && band == 4'd15) begin
                        second <= 1'b0;
                        timer  <= 10'(TRIM_SETTLE - 1);
                        if (off_end(band, fine))
                            state <= S_FAIL;
                        else
                            state <= S_TRIM_LO;
                    end else begin
                        state <= S_NEAREST;
                        if (fine >= FINE_BITS'(SEARCH_TARGET))
                            band <= band + 4'd1;
                        else
                            band[0] <= 1'b0;
                    end
                end

                S_NEAREST: if (measured) begin
                    band   <= near_band;
                    second <= 1'b0;
                    timer  <= 10'(TRIM_SETTLE - 1);
                    if (!consistent || off_end(near_band, near_count))
                        state <= S_FAIL;
                    else
                        state <= S_TRIM_LO;
                end

                // gain trim at the start code
                S_TRIM_LO: if (measured) begin
                    timer <= 10'(TRIM_SETTLE - 1);
                    if (consistent)
                        state <= S_TRIM_HI;
                    else
                        state <= S_FAIL;
                end

                S_TRIM_HI: if (measured) begin
                    trim_start <= consistent;
                    if (consistent)
                        state <= S_TRIM_CALC;
                    else
                        state <= S_FAIL;
                end

                S_TRIM_CALC: if (trim_done) begin
                    timer <= 10'(TRIM_SETTLE - 1);
                    if (trim_no_span) begin
                        state <= S_FAIL;
                    end else if (!trim_move_up && !trim_move_down && !trim_fail) begin
                        trim  <= trim_code;
                        state <= S_RELEASE;
                        timer <= 10'(RELEASE_CYCLES - 1);
                    end else if ((trim_move_up || trim_move_down) && !second && !at_end) begin
                        band   <= trim_move_up ? band + 4'd1 : band - 4'd1;
                        second <= 1'b1;
                        state  <= S_TRIM_LO;
                    end else if (keep_first) begin
                        band  <= first_band;
                        trim  <= first_code;
                        state <= S_RELEASE;
                        timer <= 10'(RELEASE_CYCLES - 1);
                    end else if (usable) begin
                        trim  <= trim_code;
                        state <= S_RELEASE;
                        timer <= 10'(RELEASE_CYCLES - 1);
                    end else begin
                        state <= S_FAIL;
                    end
                end

                S_RELEASE: begin
                    cal_done <= 1'b1;
                    if (timer == 0) begin
                        state <= S_ACQUIRE;
                        timer <= 10'(ACQUIRE_CYCLES - 1);
                    end
                end

                S_ACQUIRE: if (timer == 0) begin
                    state <= S_DETECT;
                    good  <= '0;
                end

                // lock detect
                S_DETECT: if (measured) begin
                    if (!window_good) begin
                        good <= '0;
                    end else if (good == 3'(LOCK_WINDOWS - 1)) begin
                        state <= S_LOCKED;
                        lock  <= 1'b1;
                    end else begin
                        good <= good + 1'b1;
                    end
                end

                S_LOCKED: if (measured && !window_good) begin
                    lock    <= 1'b0;
                    lol_set <= 1'b1;
                    good    <= '0;
                    if (auto_recal) begin
                        state    <= S_START;
                        cal_done <= 1'b0;
                        timer    <= 10'(START_CYCLES - 1);
                    end else begin
                        state <= S_DETECT;
                    end
                end

                S_FAIL: cal_fail <= 1'b1;

                default: state <= S_START;
            endcase

            // restart
            if (start || restart) begin
                state     <= S_START;
                phase     <= M_SETTLE;
                timer     <= 10'(START_CYCLES - 1);
                count_run <= 1'b0;
                band      <= BAND_START;
                trim      <= TRIM_START;
                second    <= 1'b0;
                good      <= '0;
                lock      <= 1'b0;
                cal_done  <= 1'b0;
                cal_fail  <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Analog controls
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            cal_lo  <= 1'b0;
            cal_mid <= 1'b1;
            cal_hi  <= 1'b0;
            cp_en   <= 1'b0;
        end else begin
            en      <= 1'b1;
            cal_lo  <= (state == S_TRIM_LO);
            cal_hi  <= (state == S_TRIM_HI);
            cal_mid <= !(state == S_TRIM_LO || state == S_TRIM_HI || state == S_ACQUIRE
                         || state == S_DETECT || state == S_LOCKED);
            cp_en   <= (state == S_ACQUIRE || state == S_DETECT || state == S_LOCKED)
                    || (state == S_RELEASE && timer < 10'(PUMP_LEAD));
        end
    end

endmodule
