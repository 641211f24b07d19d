// Start-up, search and lock sequencer

module biar_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    // control
    input  logic       enable,
    input  logic       bypass_request,
    input  logic       cal_hold,
    input  logic       recal_request,
    input  logic       band_override,
    input  logic       code_override,
    input  logic [3:0] band_value,
    input  logic [4:0] code_value,
    input  logic       n_written,

    // waits
    input  logic [7:0] power_wait,
    input  logic [7:0] null_wait,
    input  logic [7:0] band_wait,
    input  logic [7:0] acquire_wait,
    input  logic [7:0] settle_wait,
    input  logic [7:0] az_wait,
    input  logic [7:0] step_wait,

    // loop
    input  logic [7:0] fb_count,
    input  logic       comp_out,
    output logic [3:0] band,
    output logic [4:0] code,
    output logic       trial,
    output logic       cal_step,
    output logic       null_sample,
    output logic       vforce,
    output logic       az,
    output logic       latch,
    output logic       pd,
    output logic       bypass,

    // status
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       ring_fail,
    output logic       busy,
    output logic       lock_lost,
    output logic [4:0] state_code
);

    typedef enum logic [4:0] {
        OFF           = 5'd0,
        POWER_WAIT    = 5'd1,
        POWER_NULL    = 5'd2,
        POWER_COUNT   = 5'd3,
        POWER_RETRY   = 5'd4,
        RING_FAIL     = 5'd5,
        BAND_SETTLE   = 5'd6,
        BAND_COUNT    = 5'd7,
        ACQUIRE_WAIT  = 5'd8,
        ACQUIRE_COUNT = 5'd9,
        CALIBRATE     = 5'd10,
        FINAL_SETTLE  = 5'd11,
        FINAL_COUNT   = 5'd12,
        RECAL_NULL    = 5'd13,
        RECALIBRATE   = 5'd14,
        LOCKED        = 5'd15,
        BYPASS        = 5'd16
    } state_t;

    typedef enum logic [1:0] {
        GO_CALIBRATE,
        GO_RECALIBRATE,
        GO_LOCK
    } next_t;

    localparam logic [7:0] TARGET = 8'd64;
    localparam logic [6:0] LONG_WINDOW = 7'd64;
    localparam logic [6:0] SHORT_WINDOW = 7'd16;
    localparam logic [7:0] PLAUSIBLE_LOW = 8'd8;
    localparam logic [7:0] PLAUSIBLE_HIGH = 8'd32;
    localparam int POWER_TRIES = 3;
    localparam int ACQUIRE_TRIES = 8;

    state_t            state;
    next_t             after_acquire;
    logic [9:0]        cycles;
    logic [1:0]        power_tries;
    logic [2:0]        acquire_tries;
    logic [1:0]        search_restarts;
    logic [3:0]        band_reg;
    logic [1:0]        sar_bit;

    // calibration
    logic signed [4:0] code_reg;
    logic              testing;
    logic [4:0]        test_code;
    logic              test_trial;
    logic              test_start;
    logic [2:0]        cal_bit;
    logic              cal_sign;
    logic [3:0]        cal_mag;
    logic              end_check;
    logic              recal_locked;
    logic              recal_up;
    logic              recal_moved;
    logic              recal_pending;
    logic              cal_skipped;
    logic [3:0]        weight;
    logic              recal_finish;
    logic              recal_fail;

    // final band
    logic              final_first;
    logic              final_slower;
    logic [7:0]        final_previous;
    logic              slower;
    logic              bracketed;
    logic              at_end;

    // lock
    logic              locked;
    logic [7:0]        expected;
    logic [7:0]        slip;
    logic              slipped;

    // window and decision
    logic              window_start;
    logic [6:0]        window_length;
    logic              window_done;
    logic [7:0]        window_count;
    logic              test_done;
    logic              test_rose;
    logic              abort;

    biar_window window (
        .clk(clk),
        .rst_n(rst_n),
        .start(window_start),
        .clear(abort),
        .length(window_length),
        .fb_count(fb_count),
        .done(window_done),
        .count(window_count)
    );

    biar_cal_test decision (
        .clk(clk),
        .rst_n(rst_n),
        .start(test_start),
        .clear(abort),
        .settle_wait(settle_wait),
        .az_wait(az_wait),
        .step_wait(step_wait),
        .comp_out(comp_out),
        .az(az),
        .cal_step(cal_step),
        .latch(latch),
        .done(test_done),
        .rose(test_rose)
    );

    // encode a signed code as sign and weight
    function automatic logic [4:0] encode(input logic signed [4:0] value);
        logic [3:0] magnitude;
        magnitude = 4'((value < 0) ? -value : value);
        return {value < 0, magnitude};
    endfunction

    // test point half a step above the code, {trial, code}
    function automatic logic [5:0] upper_test(input logic signed [4:0] value);
        if (value == 5'sd15)
            return {1'b0, encode(value)};
        else if (value >= 0)
            return {1'b1, encode(value + 5'sd1)};
        else
            return {1'b1, encode(value)};
    endfunction

    // test point half a step below the code, {trial, code}
    function automatic logic [5:0] lower_test(input logic signed [4:0] value);
        if (value == -5'sd15)
            return {1'b0, encode(value)};
        else if (value > 0)
            return {1'b1, encode(value)};
        else
            return {1'b1, encode(value - 5'sd1)};
    endfunction

    // signed value of a sign and weight code
    function automatic logic signed [4:0] decode(input logic [4:0] value);
        return value[4] ? -$signed({1'b0, value[3:0]}) : $signed({1'b0, value[3:0]});
    endfunction

    function automatic logic [9:0] at_least_one(input logic [9:0] value);
        return (value == 10'd0) ? 10'd1 : value;
    endfunction

    function automatic logic [7:0] distance(input logic [7:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // start the band search from its middle band
    task automatic begin_band_search();
        state <= BAND_SETTLE;
        band_reg <= 4'b1000;
        sar_bit <= 2'd3;
        cycles <= at_least_one({2'b00, band_wait});
    endtask

    // release vctrl, then go on to the given step
    task automatic begin_acquire(input next_t after);
        state <= ACQUIRE_WAIT;
        after_acquire <= after;
        cycles <= at_least_one({acquire_wait, 2'b00});
    endtask

    // search for the band, or take the overridden band at once
    task automatic begin_search();
        if (band_override)
            begin_acquire(GO_CALIBRATE);
        else
            begin_band_search();
    endtask

    // start the SAR from the sign decision at code 0
    task automatic begin_calibration();
        state <= CALIBRATE;
        testing <= 1'b1;
        test_code <= 5'd0;
        test_trial <= 1'b0;
        test_start <= 1'b1;
        cal_bit <= 3'd4;
        cal_mag <= '0;
        end_check <= 1'b0;
        cal_skipped <= 1'b0;
    endtask

    // SAR weight after the present decision
    assign weight = cal_mag | ((test_rose == cal_sign) ? 4'b0001 << cal_bit[1:0] : 4'b0000);

    // final band direction and bracket
    assign slower = final_first ? (window_count > TARGET) : final_slower;
    assign bracketed = final_first ? (window_count == TARGET)
                     : (final_slower ? (window_count <= TARGET) : (window_count >= TARGET));
    assign at_end = slower ? (band_reg == 4'd15) : (band_reg == 4'd0);

    // end of a recalibration, failed when an end code still needs to move
    assign recal_fail = recal_up ? (!test_rose && code_reg == 5'sd15)
                                 : (test_rose && code_reg == -5'sd15);
    assign recal_finish = recal_fail || (recal_up ? (test_rose && recal_moved) : !test_rose);

    // running fb minus ref count since lock, lost at a magnitude of two
    assign slip = fb_count - expected;
    assign slipped = locked && !(slip == 8'd0 || slip == 8'd1 || slip == 8'hFF);

    // leave any step at once on a mode change, restart or loss of lock
    assign abort = (bypass_request && state != BYPASS)
                || (!bypass_request && !enable && state != OFF)
                || (n_written && state >= BAND_SETTLE && state <= LOCKED)
                || slipped;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            after_acquire <= GO_CALIBRATE;
            cycles <= '0;
            power_tries <= '0;
            acquire_tries <= '0;
            search_restarts <= '0;
            band_reg <= 4'd8;
            sar_bit <= '0;
            code_reg <= '0;
            testing <= 1'b0;
            test_code <= '0;
            test_trial <= 1'b0;
            test_start <= 1'b0;
            cal_bit <= '0;
            cal_sign <= 1'b0;
            cal_mag <= '0;
            end_check <= 1'b0;
            recal_locked <= 1'b0;
            recal_up <= 1'b0;
            recal_moved <= 1'b0;
            recal_pending <= 1'b0;
            cal_skipped <= 1'b0;
            final_first <= 1'b0;
            final_slower <= 1'b0;
            final_previous <= '0;
            locked <= 1'b0;
            expected <= '0;
            window_start <= 1'b0;
            window_length <= LONG_WINDOW;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            ring_fail <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            window_start <= 1'b0;
            test_start <= 1'b0;
            lock_lost <= 1'b0;
            expected <= expected + 1'b1;

            // keep one recalibration request, dropped while the code is held
            if (cal_hold || code_override)
                recal_pending <= 1'b0;
            else if (recal_request)
                recal_pending <= 1'b1;

            // count restarts of the search since the last lock
            if (locked)
                search_restarts <= '0;

            // a code from the register replaces a calibration skipped by the hold
            if (code_override)
                cal_skipped <= 1'b0;

            // enter bypass
            if (bypass_request) begin
                if (state != BYPASS) begin
                    state <= BYPASS;
                    locked <= 1'b0;
                    testing <= 1'b0;
                    recal_pending <= 1'b0;
                end

            // enter power-down
            end else if (!enable) begin
                if (state != OFF) begin
                    state <= OFF;
                    locked <= 1'b0;
                    testing <= 1'b0;
                    recal_pending <= 1'b0;
                end

            // run the whole start-up on leaving bypass or power-down
            end else if (state == OFF || state == BYPASS) begin
                state <= POWER_WAIT;
                cycles <= at_least_one({2'b00, power_wait});
                power_tries <= '0;
                search_restarts <= '0;
                cal_skipped <= 1'b0;
                ring_fail <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;

            // restart from the band search on every accepted N
            end else if (n_written && state >= BAND_SETTLE && state <= LOCKED) begin
                locked <= 1'b0;
                testing <= 1'b0;
                recal_pending <= 1'b0;
                search_restarts <= '0;
                cal_skipped <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                begin_search();

            // drop lock and acquire again with the same band and code
            end else if (slipped) begin
                locked <= 1'b0;
                lock_lost <= 1'b1;
                testing <= 1'b0;
                begin_acquire(GO_LOCK);

            end else begin
                case (state)
                    // let the header and bias settle with vctrl forced
                    POWER_WAIT:
                        if (cycles == 10'd1) begin
                            state <= POWER_NULL;
                            cycles <= at_least_one({2'b00, null_wait});
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // sample the legs' null from vddr
                    POWER_NULL:
                        if (cycles == 10'd1) begin
                            state <= POWER_COUNT;
                            window_start <= 1'b1;
                            window_length <= SHORT_WINDOW;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // check that the ring runs, retry power-up twice
                    POWER_COUNT:
                        if (window_done) begin
                            if (window_count >= PLAUSIBLE_LOW && window_count <= PLAUSIBLE_HIGH) begin
                                cal_done <= 1'b0;
                                cal_fail <= 1'b0;
                                begin_search();
                            end else if (power_tries == 2'(POWER_TRIES - 1)) begin
                                state <= RING_FAIL;
                                ring_fail <= 1'b1;
                            end else begin
                                state <= POWER_RETRY;
                                power_tries <= power_tries + 1'b1;
                                cycles <= at_least_one({2'b00, power_wait});
                            end
                        end

                    POWER_RETRY:
                        if (cycles == 10'd1) begin
                            state <= POWER_WAIT;
                            cycles <= at_least_one({2'b00, power_wait});
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    RING_FAIL: ;

                    // search the band by SAR, band 0 is the fastest
                    BAND_SETTLE:
                        if (cycles == 10'd1) begin
                            state <= BAND_COUNT;
                            window_start <= 1'b1;
                            window_length <= LONG_WINDOW;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // keep the bit while the ring runs fast
                    BAND_COUNT:
                        if (window_done) begin
                            if (window_count <= TARGET)
                                band_reg[sar_bit] <= 1'b0;
                            if (sar_bit == 2'd0) begin
                                begin_acquire(GO_CALIBRATE);
                            end else begin
                                state <= BAND_SETTLE;
                                band_reg[sar_bit - 1'b1] <= 1'b1;
                                sar_bit <= sar_bit - 1'b1;
                                cycles <= at_least_one({2'b00, band_wait});
                            end
                        end

                    // release vctrl and let the loop lock
                    ACQUIRE_WAIT:
                        if (cycles == 10'd1) begin
                            state <= ACQUIRE_COUNT;
                            acquire_tries <= '0;
                            window_start <= 1'b1;
                            window_length <= LONG_WINDOW;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // qualify on an exact count, search the band again after eight misses
                    ACQUIRE_COUNT:
                        if (window_done) begin
                            if (window_count == TARGET) begin
                                case (after_acquire)
                                    // with both searches skipped the loop is locked already
                                    GO_CALIBRATE:
                                        if ((cal_hold || code_override) && band_override) begin
                                            state <= LOCKED;
                                            locked <= 1'b1;
                                            expected <= fb_count + 1'b1;
                                            cal_skipped <= !code_override;
                                        end else if (cal_hold || code_override) begin
                                            state <= FINAL_SETTLE;
                                            final_first <= 1'b1;
                                            cycles <= at_least_one({2'b00, band_wait});
                                            cal_skipped <= !code_override;
                                        end else begin
                                            begin_calibration();
                                        end

                                    GO_RECALIBRATE:
                                        if (cal_hold || code_override) begin
                                            state <= LOCKED;
                                            locked <= 1'b1;
                                            expected <= fb_count + 1'b1;
                                        end else if (cal_skipped) begin
                                            begin_calibration();
                                        end else begin
                                            state <= RECAL_NULL;
                                            recal_locked <= 1'b0;
                                            recal_pending <= 1'b0;
                                            cycles <= at_least_one({2'b00, null_wait});
                                        end

                                    default: begin
                                        state <= LOCKED;
                                        locked <= 1'b1;
                                        expected <= fb_count + 1'b1;
                                    end
                                endcase

                            // after eight misses start again as from power-up, and give up as
                            // power-up does once the search has restarted as often as it tries
                            end else if (acquire_tries == 3'(ACQUIRE_TRIES - 1)) begin
                                if (search_restarts == 2'(POWER_TRIES)) begin
                                    state <= RING_FAIL;
                                    ring_fail <= 1'b1;
                                end else begin
                                    search_restarts <= search_restarts + 1'b1;
                                    cal_done <= 1'b0;
                                    cal_fail <= 1'b0;
                                    begin_search();
                                end
                            end else begin
                                acquire_tries <= acquire_tries + 1'b1;
                                window_start <= 1'b1;
                            end
                        end

                    // sign first, then weights with the half-weight trial leg
                    CALIBRATE:
                        if (test_done) begin
                            if (cal_bit == 3'd4) begin
                                cal_sign <= test_rose;
                                cal_bit <= 3'd3;
                                test_code <= {test_rose, 4'b1000};
                                test_trial <= 1'b1;
                                test_start <= 1'b1;
                            end else if (end_check) begin
                                if (band_override)
                                    state <= ACQUIRE_COUNT;
                                else
                                    state <= FINAL_SETTLE;
                                after_acquire <= GO_RECALIBRATE;
                                acquire_tries <= '0;
                                window_start <= band_override;
                                window_length <= LONG_WINDOW;
                                final_first <= 1'b1;
                                cycles <= at_least_one({2'b00, band_wait});
                                testing <= 1'b0;
                                code_reg <= cal_sign ? -5'sd15 : 5'sd15;
                                cal_done <= 1'b1;
                                cal_fail <= (test_rose == cal_sign);
                            end else begin
                                cal_mag <= weight;
                                if (cal_bit != 3'd0) begin
                                    cal_bit <= cal_bit - 1'b1;
                                    test_code <= {cal_sign, weight | (4'b0001 << (cal_bit[1:0] - 2'd1))};
                                    test_start <= 1'b1;

                                // confirm an end code before calling it a failure
                                end else if (weight == 4'hF) begin
                                    end_check <= 1'b1;
                                    test_code <= {cal_sign, 4'hF};
                                    test_trial <= 1'b0;
                                    test_start <= 1'b1;
                                end else begin
                                    if (band_override)
                                        state <= ACQUIRE_COUNT;
                                    else
                                        state <= FINAL_SETTLE;
                                    after_acquire <= GO_RECALIBRATE;
                                    acquire_tries <= '0;
                                    window_start <= band_override;
                                    window_length <= LONG_WINDOW;
                                    final_first <= 1'b1;
                                    cycles <= at_least_one({2'b00, band_wait});
                                    testing <= 1'b0;
                                    code_reg <= cal_sign ? -$signed({1'b0, weight}) : $signed({1'b0, weight});
                                    cal_done <= 1'b1;
                                    cal_fail <= 1'b0;
                                end
                            end
                        end

                    // step the band with vctrl forced until two bands bracket the target
                    FINAL_SETTLE:
                        if (band_override) begin
                            begin_acquire(GO_RECALIBRATE);
                        end else if (cycles == 10'd1) begin
                            state <= FINAL_COUNT;
                            window_start <= 1'b1;
                            window_length <= LONG_WINDOW;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    FINAL_COUNT:
                        if (window_done) begin
                            final_first <= 1'b0;
                            final_slower <= slower;
                            final_previous <= window_count;

                            // keep the nearer of the two
                            if (bracketed || at_end) begin
                                if (bracketed && !final_first && distance(window_count) >= distance(final_previous))
                                    band_reg <= slower ? band_reg - 1'b1 : band_reg + 1'b1;
                                begin_acquire(GO_RECALIBRATE);
                            end else begin
                                band_reg <= slower ? band_reg + 1'b1 : band_reg - 1'b1;
                                state <= FINAL_SETTLE;
                                cycles <= at_least_one({2'b00, band_wait});
                            end
                        end

                    // refresh the null, then test half a step above the code
                    RECAL_NULL:
                        if (cycles == 10'd1) begin
                            state <= RECALIBRATE;
                            testing <= 1'b1;
                            recal_up <= 1'b1;
                            recal_moved <= 1'b0;
                            {test_trial, test_code} <= upper_test(code_reg);
                            test_start <= 1'b1;
                        end else begin
                            cycles <= cycles - 1'b1;
                        end

                    // move one step per decision, never back
                    RECALIBRATE:
                        if (test_done) begin
                            if (recal_up) begin
                                if (!test_rose) begin
                                    if (code_reg != 5'sd15) begin
                                        code_reg <= code_reg + 5'sd1;
                                        recal_moved <= 1'b1;
                                        {test_trial, test_code} <= upper_test(code_reg + 5'sd1);
                                        test_start <= 1'b1;
                                    end
                                end else if (!recal_moved) begin
                                    recal_up <= 1'b0;
                                    {test_trial, test_code} <= lower_test(code_reg);
                                    test_start <= 1'b1;
                                end
                            end else begin
                                if (test_rose && code_reg != -5'sd15) begin
                                    code_reg <= code_reg - 5'sd1;
                                    {test_trial, test_code} <= lower_test(code_reg - 5'sd1);
                                    test_start <= 1'b1;
                                end
                            end

                            if (recal_finish) begin
                                testing <= 1'b0;
                                cal_done <= 1'b1;
                                cal_fail <= recal_fail;
                                if (recal_locked) begin
                                    state <= LOCKED;
                                end else begin
                                    state <= ACQUIRE_COUNT;
                                    after_acquire <= GO_LOCK;
                                    acquire_tries <= '0;
                                    window_start <= 1'b1;
                                    window_length <= LONG_WINDOW;
                                end
                            end
                        end

                    // Run a calibration that the hold skipped once the hold clears. Lock drops
                    // because the final band step that follows forces vctrl.
                    LOCKED:
                        if (cal_skipped && !cal_hold && !code_override) begin
                            locked <= 1'b0;
                            begin_calibration();

                        // recalibrate on request without dropping lock
                        end else if (recal_pending && !cal_hold && !code_override) begin
                            state <= RECAL_NULL;
                            recal_locked <= 1'b1;
                            recal_pending <= 1'b0;
                            cycles <= at_least_one({2'b00, null_wait});
                        end

                    default: state <= OFF;
                endcase
            end

            // follow the overrides, so that clearing one keeps the band or code in use
            if (band_override)
                band_reg <= band_value;
            if (code_override)
                code_reg <= decode(code_value);
        end
    end

    // register every output to the analog blocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b1;
            vforce <= 1'b0;
            null_sample <= 1'b0;
            bypass <= 1'b0;
            band <= 4'd8;
            code <= 5'd0;
            trial <= 1'b0;
        end else begin
            pd <= (state == OFF || state == POWER_RETRY || state == RING_FAIL || state == BYPASS);
            vforce <= (state == POWER_WAIT || state == POWER_NULL || state == POWER_COUNT
                    || state == BAND_SETTLE || state == BAND_COUNT
                    || state == FINAL_SETTLE || state == FINAL_COUNT || state == BYPASS);
            null_sample <= (state == POWER_NULL || state == RECAL_NULL);
            bypass <= (state == BYPASS);
            band <= band_override ? band_value : band_reg;
            if (code_override)
                code <= code_value;
            else if (testing)
                code <= test_code;
            else
                code <= encode(code_reg);
            trial <= testing && test_trial && !code_override;
        end
    end

    assign lock = locked;
    assign busy = !(state == OFF || state == LOCKED || state == RING_FAIL || state == BYPASS);
    assign state_code = state;

endmodule
