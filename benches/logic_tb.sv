// Control logic testbench around the loop model
`timescale 1ns/1fs

module logic_tb;

    localparam real REF_NS = 40.0;

    // sequencer states, as read at register 0xF
    localparam int OFF = 0;
    localparam int POWER_WAIT = 1;
    localparam int POWER_NULL = 2;
    localparam int POWER_COUNT = 3;
    localparam int POWER_RETRY = 4;
    localparam int RING_FAIL = 5;
    localparam int BAND_SETTLE = 6;
    localparam int BAND_COUNT = 7;
    localparam int ACQUIRE_WAIT = 8;
    localparam int ACQUIRE_COUNT = 9;
    localparam int CALIBRATE = 10;
    localparam int FINAL_SETTLE = 11;
    localparam int FINAL_COUNT = 12;
    localparam int RECAL_NULL = 13;
    localparam int RECALIBRATE = 14;
    localparam int LOCKED = 15;
    localparam int BYPASS = 16;

    // feedback sources
    localparam int FROM_MODEL = 0;
    localparam int DEAD_RING = 1;
    localparam int FROM_BENCH = 2;

    logic       ref_clock;
    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    wire  [7:0] reg_rdata;
    wire        lock;
    wire  [3:0] band;
    wire  [4:0] code;
    wire        trial;
    wire        cal_step;
    wire        null_sample;
    wire  [3:0] p;
    wire  [1:0] icp;
    wire        vforce;
    wire        az;
    wire        latch;
    wire        pd;
    wire        bypass;

    real        supply = 1.2;
    real        temperature = 27.0;
    wire        model_fb;
    wire        comp_out;
    real        phase_error;
    real        vctrl;
    real        frequency;
    integer     slips;
    integer     ref_cycles;

    int         fb_source;
    logic       bench_fb;
    wire        fb = (fb_source == FROM_MODEL) ? model_fb : (fb_source == FROM_BENCH) ? bench_fb : 1'b0;

    biar_logic dut (
        .\ref (ref_clock),
        .fb(fb),
        .rst_n(rst_n),
        .comp_out(comp_out),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .band(band),
        .code(code),
        .trial(trial),
        .cal_step(cal_step),
        .null_sample(null_sample),
        .p(p),
        .icp(icp),
        .vforce(vforce),
        .az(az),
        .latch(latch),
        .pd(pd),
        .bypass(bypass)
    );

    biar_model model (
        .\ref (ref_clock),
        .band(band),
        .code(code),
        .trial(trial),
        .cal_step(cal_step),
        .null_sample(null_sample),
        .p(p),
        .icp(icp),
        .vforce(vforce),
        .az(az),
        .latch(latch),
        .pd(pd),
        .bypass(bypass),
        .supply(supply),
        .temperature(temperature),
        .fb(model_fb),
        .comp_out(comp_out),
        .phase_error(phase_error),
        .vctrl(vctrl),
        .frequency(frequency),
        .slips(slips),
        .ref_cycles(ref_cycles)
    );

    // Checks

    string case_name;
    int    checks;
    int    failed;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failed++;
        $display("check %s.%s: %s (%s)", case_name, name, ok ? "pass" : "FAIL", detail);
    endtask

    function automatic real us();
        return $realtime / 1000.0;
    endfunction

    // signed value of a code, with the trial leg half a step toward zero
    function automatic real code_point(input logic [4:0] value, input logic with_trial);
        real point;
        point = value[4] ? -1.0 * value[3:0] : 1.0 * value[3:0];
        if (with_trial)
            point = point + (value[4] ? 0.5 : -0.5);
        return point;
    endfunction

    function automatic int state_now();
        return int'(dut.sequencer.state);
    endfunction

    // Stimulus

    initial begin
        ref_clock = 1'b0;
        forever #(REF_NS / 2.0) ref_clock = ~ref_clock;
    end

    // bench feedback clock, for counts with a known answer
    real   bench_period;
    real   bench_offset;
    real   bench_jitter;
    bit    bench_aligned;
    int    bench_skip;
    int    bench_extra;
    int    jitter_seed;

    event  bench_restart;

    initial begin : bench_clock
        bench_fb = 1'b0;
        bench_period = REF_NS;
        bench_offset = 0.0;
        bench_jitter = 0.0;
        bench_aligned = 1'b0;
        bench_skip = 0;
        bench_extra = 0;
        jitter_seed = 7;
        forever begin
            fork : generator
                begin : edges
                    real ideal;
                    real shift;

                    // one edge per reference period, placed about its edge, and on request one
                    // edge left out or one more put in the middle of a period
                    if (bench_aligned) begin
                        @(posedge ref_clock);
                        ideal = $realtime;
                        forever begin
                            shift = bench_offset + bench_jitter * ($dist_uniform(jitter_seed, -1000, 1000) / 1000.0);
                            if (ideal + shift > $realtime) #(ideal + shift - $realtime);
                            if (bench_skip > 0) begin
                                bench_skip--;
                                #(REF_NS / 4.0);
                            end else begin
                                bench_fb = 1'b1;
                                #(REF_NS / 4.0) bench_fb = 1'b0;
                            end
                            if (bench_extra > 0) begin
                                bench_extra--;
                                #(REF_NS * 0.4) bench_fb = 1'b1;
                                #(REF_NS / 8.0) bench_fb = 1'b0;
                            end
                            ideal = ideal + REF_NS;
                        end

                    // free-running at its own period, starting high
                    end else begin
                        forever begin
                            bench_fb = 1'b1;
                            #(bench_period / 2.0) bench_fb = 1'b0;
                            #(bench_period / 2.0);
                        end
                    end
                end
                @(bench_restart);
            join_any
            disable generator;
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clock);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clock);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clock);
        reg_addr = address;
        @(negedge ref_clock);
        data = reg_rdata;
    endtask

    task automatic reset_logic();
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        reg_we = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clock);
        @(negedge ref_clock) rst_n = 1'b1;

        // the register block leaves reset on the second edge after release
        repeat (3) @(posedge ref_clock);
    endtask

    task automatic wait_state(input int wanted, input real limit_us, output bit reached);
        real stop;
        stop = us() + limit_us;
        reached = 1'b0;
        while (us() < stop && !reached) begin
            @(posedge ref_clock);
            #1 reached = (state_now() == wanted);
        end

        // let the monitors see the same edge
        #1;
    endtask

    task automatic wait_lock(input real limit_us, output bit reached);
        real stop;
        stop = us() + limit_us;
        reached = lock;
        while (us() < stop && !reached) begin
            @(posedge ref_clock);
            #1 reached = lock;
        end
        #1;
    endtask

    // the model takes a new scale at its next input event, so nudge the supply by 1 uV
    task automatic scale_ring(input real scale);
        model.freq_scale = scale;
        supply = supply + 1e-6;
        #0.001 supply = supply - 1e-6;
    endtask

    task automatic run_for(input real time_us);
        #(time_us * 1000.0);
    endtask

    // Monitors, sampled 1 ns after every reference edge

    int    previous_state;
    bit    previous_pd;
    bit    previous_vforce;
    bit    previous_lock;
    bit    previous_cal_step;
    bit    previous_null;
    bit    previous_latch;
    int    trace_lines;

    int    pd_falls;
    int    pd_falls_without_vforce;
    int    vforce_gaps;
    int    pump_while_forced;
    int    forced_cycles;
    int    lock_rises;
    int    lock_falls;
    real   first_lock_us;
    int    cal_steps;
    int    vforce_rises;
    int    null_pulses;
    int    band_searches;
    int    band_windows;
    int    band_window_misses;
    int    acquire_windows;
    int    acquire_misses;
    int    acquire_restarts;
    int    sar_decisions;
    int    sar_ends;
    logic [4:0] sar_code;
    real   vctrl_at_band_end;
    int    far_trials;
    int    code_jumps;
    int    inconsistent;
    int    low_count;
    int    high_count;

    // windows of the final band step
    int    final_bands [$];
    int    final_counts [$];
    int    last_window_count;
    int    last_window_state;

    // decisions of the running search
    real   points [$];
    bit    results [$];
    real   pending_point;
    bit    search_open;
    logic signed [4:0] previous_code;

    task automatic clear_monitors();
        trace_lines = 0;
        pd_falls = 0;
        pd_falls_without_vforce = 0;
        vforce_gaps = 0;
        pump_while_forced = 0;
        forced_cycles = 0;
        lock_rises = 0;
        lock_falls = 0;
        first_lock_us = -1.0;
        cal_steps = 0;
        vforce_rises = 0;
        null_pulses = 0;
        band_searches = 0;
        band_windows = 0;
        band_window_misses = 0;
        acquire_windows = 0;
        acquire_misses = 0;
        acquire_restarts = 0;
        sar_decisions = 0;
        sar_ends = 0;
        sar_code = '0;
        vctrl_at_band_end = 0.0;
        far_trials = 0;
        code_jumps = 0;
        inconsistent = 0;
        low_count = 1000;
        high_count = -1;
        final_bands.delete();
        final_counts.delete();
        points.delete();
        results.delete();
        search_open = 1'b0;
    endtask

    // every decision of a finished search must agree with where it ended
    task automatic close_search();
        real final_point;
        final_point = 1.0 * dut.sequencer.code_reg;
        foreach (points[i]) begin
            if (points[i] > final_point + 0.25 && !results[i]) inconsistent++;
            if (points[i] < final_point - 0.25 && results[i]) inconsistent++;
        end
        points.delete();
        results.delete();
        search_open = 1'b0;
    endtask

    always @(posedge ref_clock) begin : monitor
        int state;
        #1;
        state = state_now();

        if (state != previous_state && trace_lines < 120) begin
            $display("trace %s: %8.2f us state %0d band %0d code %b trial %b lock %b vctrl %.3f V",
                     case_name, us(), state, band, code, trial, lock, vctrl);
            trace_lines++;
        end

        // power-up and vforce
        if (previous_pd && !pd) begin
            pd_falls++;
            if (!vforce) pd_falls_without_vforce++;
        end
        if (!pd && !vforce && (previous_state >= POWER_WAIT && previous_state <= POWER_COUNT
                               || previous_state == BAND_SETTLE || previous_state == BAND_COUNT))
            vforce_gaps++;
        if (vforce && (model.up || model.dn))
            pump_while_forced++;
        if (vforce) forced_cycles++;

        // lock
        if (lock && !previous_lock) begin
            lock_rises++;
            if (first_lock_us < 0.0) first_lock_us = us();
        end
        if (!lock && previous_lock) lock_falls++;

        // pulses
        if (cal_step && !previous_cal_step) cal_steps++;
        if (vforce && !previous_vforce) vforce_rises++;
        if (null_sample && !previous_null) null_pulses++;

        // windows
        if (dut.sequencer.window_done) begin
            last_window_count = dut.sequencer.window_count;
            last_window_state = state;
            if (previous_state == BAND_COUNT) begin
                band_windows++;
                if (int'(dut.sequencer.window_count) < low_count) low_count = dut.sequencer.window_count;
                if (int'(dut.sequencer.window_count) > high_count) high_count = dut.sequencer.window_count;
            end
            if (previous_state == ACQUIRE_COUNT) begin
                acquire_windows++;
                if (dut.sequencer.window_count != 8'd64) acquire_misses++;
            end
            if (previous_state == FINAL_COUNT) begin
                final_bands.push_back(dut.sequencer.band_reg);
                final_counts.push_back(dut.sequencer.window_count);
            end
        end

        // a new start after eight missed acquire windows
        if (previous_state == ACQUIRE_COUNT && (state == BAND_SETTLE || state == ACQUIRE_WAIT))
            acquire_restarts++;

        // end of the band search
        if (previous_state == BAND_COUNT && state == ACQUIRE_WAIT) begin
            band_searches++;
            vctrl_at_band_end = vctrl;
        end

        // searches and their decisions
        if ((state == CALIBRATE || state == RECAL_NULL) && !(previous_state == CALIBRATE || previous_state == RECAL_NULL
                                                            || previous_state == RECALIBRATE)) begin
            points.delete();
            results.delete();
            search_open = 1'b1;
            previous_code = dut.sequencer.code_reg;
        end
        if (latch && !previous_latch) begin
            pending_point = code_point(code, trial);
            if (state == CALIBRATE) sar_decisions++;
            if (state == RECALIBRATE) begin
                real offset;
                offset = pending_point - dut.sequencer.code_reg;
                if (offset > 0.75 || offset < -0.75) far_trials++;
            end
        end
        if (dut.sequencer.test_done && search_open) begin
            points.push_back(pending_point);
            results.push_back(dut.sequencer.test_rose);
        end
        if (state == RECALIBRATE && dut.sequencer.code_reg != previous_code) begin
            if (dut.sequencer.code_reg - previous_code > 1 || previous_code - dut.sequencer.code_reg > 1)
                code_jumps++;
            previous_code = dut.sequencer.code_reg;
        end
        if (previous_state == CALIBRATE && (state == FINAL_SETTLE || state == ACQUIRE_COUNT)) begin
            sar_ends++;
            sar_code = {dut.sequencer.code_reg < 0,
                        4'(dut.sequencer.code_reg < 0 ? -dut.sequencer.code_reg : dut.sequencer.code_reg)};
            close_search();
        end
        if (previous_state == RECALIBRATE && (state == LOCKED || state == ACQUIRE_COUNT))
            close_search();

        previous_state = state;
        previous_pd = pd;
        previous_vforce = vforce;
        previous_lock = lock;
        previous_cal_step = cal_step;
        previous_null = null_sample;
        previous_latch = latch;
    end

    // a detector output that rises under vforce, also between the sampled edges
    always @(posedge model.up or posedge model.dn)
        if (vforce) pump_while_forced++;

    // Shared steps

    // start from reset with N, and check the lock that follows
    task automatic start_and_lock(input int n, output bit locked);
        real started;
        reset_logic();
        started = us();
        if (n != 20) write_register(4'h1, 8'(n));
        wait_lock(200.0, locked);
        check("locks", locked, $sformatf("N = %0d, lock %.1f us after reset", n, us() - started));
        $display("info %s: lock %.1f us after reset, band %0d, code %b", case_name, us() - started, band, code);
    endtask

    task automatic check_locked_state(input int n, input string label);
        logic [7:0] status;
        logic [7:0] result;
        real error_ns;
        check({label, "_p"}, p == 4'(n - 16), $sformatf("p = %0d", p));
        check({label, "_no_trial"}, !trial && !cal_step && !az && !latch, $sformatf("trial %b cal_step %b", trial, cal_step));
        check({label, "_vforce_low"}, !vforce && !pd, $sformatf("vforce %b pd %b", vforce, pd));
        read_register(4'hC, status);
        check({label, "_status"}, status[0] == lock && status[1] == dut.cal_done && status[2] == dut.cal_fail,
              $sformatf("status %b", status));
        read_register(4'hD, result);
        check({label, "_band_register"}, result[3:0] == band, $sformatf("band %0d, read %0d", band, result));
        read_register(4'hE, result);
        check({label, "_code_register"}, result[4:0] == code, $sformatf("code %b, read %b", code, result[4:0]));
        error_ns = phase_error * 1e9;
        check({label, "_frequency"}, frequency > n * 25e6 * 0.999 && frequency < n * 25e6 * 1.001,
              $sformatf("%.3f MHz", frequency / 1e6));
        check({label, "_phase_error"}, error_ns < 1.0 && error_ns > -1.0, $sformatf("%.3f ns", error_ns));
    endtask

    task automatic hold_lock(input real time_us, input string label);
        int falls;
        int slips_before;
        falls = lock_falls;
        slips_before = slips;
        run_for(time_us);
        check({label, "_held"}, lock && lock_falls == falls && slips == slips_before,
              $sformatf("lock %b over %.0f us, %0d drops, %0d slips", lock, time_us, lock_falls - falls, slips - slips_before));
    endtask

    // Cases

    task automatic case_lock(input int n);
        bit locked;
        fb_source = FROM_MODEL;
        start_and_lock(n, locked);
        check_locked_state(n, "locked");
        check("calibrated", dut.cal_done && !dut.cal_fail && !dut.ring_fail,
              $sformatf("cal_done %b cal_fail %b ring_fail %b", dut.cal_done, dut.cal_fail, dut.ring_fail));
        check("one_power_up", pd_falls == 1, $sformatf("%0d power-up tries", pd_falls));
        hold_lock(30.0, "lock");
    endtask

    // R1: counts with fb above, below and aligned to ref
    task automatic case_fb_offset(input real ratio, input int expect_band);
        bit reached;
        int low_expected;
        int high_expected;
        fb_source = FROM_BENCH;
        bench_aligned = 1'b0;
        bench_period = REF_NS / ratio;
        -> bench_restart;
        low_expected = $floor(64.0 * ratio);
        high_expected = $ceil(64.0 * ratio);
        reset_logic();
        wait_state(ACQUIRE_WAIT, 40.0, reached);
        check("search_ends", reached, $sformatf("band search ended at %.1f us", us()));
        check("counts", band_windows == 4 && low_count >= low_expected && high_count <= high_expected,
              $sformatf("%0d windows, counts %0d to %0d, expected %0d to %0d", band_windows, low_count, high_count,
                        low_expected, high_expected));
        check("band", dut.sequencer.band_reg == expect_band, $sformatf("band %0d, expected %0d", dut.sequencer.band_reg,
                                                                       expect_band));
    endtask

    task automatic case_fb_aligned();
        bit locked;
        bit reached;
        int falls;
        fb_source = FROM_BENCH;
        bench_aligned = 1'b1;
        bench_offset = 0.0;
        bench_jitter = 0.0;
        -> bench_restart;
        reset_logic();
        wait_state(ACQUIRE_WAIT, 40.0, reached);
        check("band_counts", band_windows == 4 && low_count == 64 && high_count == 64,
              $sformatf("%0d windows, counts %0d to %0d", band_windows, low_count, high_count));
        wait_lock(200.0, locked);
        check("locks", locked, $sformatf("lock at %.1f us with fb edges on ref edges", first_lock_us));
        falls = lock_falls;
        run_for(80.0);
        check("lock_held", lock && lock_falls == falls, $sformatf("%0d drops over 80 us", lock_falls - falls));

        // move the edges about the reference edge by up to 50 ps
        bench_jitter = 0.05;
        falls = lock_falls;
        run_for(80.0);
        check("lock_held_with_jitter", lock && lock_falls == falls,
              $sformatf("%0d drops over 80 us with fb 50 ps either side of ref", lock_falls - falls));
        bench_aligned = 1'b0;
        bench_jitter = 0.0;
    endtask

    // R4 and V5: a dead ring retries power-up three times, then ring_fail
    task automatic case_dead_ring();
        bit reached;
        bit locked;
        logic [7:0] status;
        fb_source = DEAD_RING;
        reset_logic();
        wait_state(RING_FAIL, 40.0, reached);
        run_for(2.0);
        check("ring_fail", reached && dut.ring_fail, $sformatf("ring_fail %b at %.1f us", dut.ring_fail, us()));
        check("three_tries", pd_falls == 3, $sformatf("%0d power-up tries", pd_falls));
        check("vforce_as_pd_falls", pd_falls_without_vforce == 0 && vforce_gaps == 0,
              $sformatf("%0d tries without vforce, %0d cycles unforced", pd_falls_without_vforce, vforce_gaps));
        check("pfd_idle", pump_while_forced == 0, $sformatf("%0d cycles of pump while forced", pump_while_forced));
        check("no_band_search", band_windows == 0 && !lock, $sformatf("%0d band windows", band_windows));
        check("powered_down", pd && !vforce && !lock, $sformatf("pd %b vforce %b", pd, vforce));
        read_register(4'hC, status);
        check("status", status[3], $sformatf("status %b", status));

        // the ring comes back, and power-down then enable starts again
        fb_source = FROM_MODEL;
        run_for(10.0);
        check("stays_failed", dut.ring_fail && pd, "no retry without a restart");
        write_register(4'h0, 8'h00);
        write_register(4'h0, 8'h01);
        wait_lock(200.0, locked);
        check("restart_locks", locked && !dut.ring_fail, $sformatf("lock %b ring_fail %b", lock, dut.ring_fail));
    endtask

    task automatic case_second_try();
        bit reached;
        bit locked;
        fb_source = DEAD_RING;
        reset_logic();
        wait_state(POWER_RETRY, 10.0, reached);
        fb_source = FROM_MODEL;
        wait_lock(200.0, locked);
        check("locks", locked && !dut.ring_fail, $sformatf("lock %b after %0d tries", lock, pd_falls));
        check("two_tries", pd_falls == 2, $sformatf("%0d power-up tries", pd_falls));
    endtask

    // V5: vforce from pd release through the band search
    task automatic case_power_up();
        bit reached;
        fb_source = FROM_MODEL;
        reset_logic();
        wait_state(ACQUIRE_WAIT, 40.0, reached);
        check("search_ends", reached && band_searches == 1, $sformatf("band search ended at %.1f us", us()));
        check("vforce_as_pd_falls", pd_falls == 1 && pd_falls_without_vforce == 0,
              $sformatf("%0d tries, %0d without vforce", pd_falls, pd_falls_without_vforce));
        check("vforce_held", vforce_gaps == 0, $sformatf("%0d cycles unforced before the search ended", vforce_gaps));
        check("pfd_idle", pump_while_forced == 0, $sformatf("%0d cycles of pump while forced", pump_while_forced));
        check("vctrl_forced", vctrl_at_band_end > model.vforce_v - 0.02 && vctrl_at_band_end < model.vforce_v + 0.02,
              $sformatf("vctrl %.3f V against %.3f V", vctrl_at_band_end, model.vforce_v));
        check("null_sampled", null_pulses == 1, $sformatf("%0d null_sample pulses", null_pulses));
    endtask

    // R8: hold set during the SAR takes effect at its end
    task automatic case_hold();
        bit reached;
        bit locked;
        int steps;
        logic [4:0] held;
        fb_source = FROM_MODEL;
        reset_logic();
        wait_state(CALIBRATE, 100.0, reached);
        for (int i = 0; i < 2000 && sar_decisions < 2; i++) @(posedge ref_clock);
        write_register(4'h0, 8'h05);
        $display("info %s: hold set at %.1f us on trial code %b", case_name, us(), code);
        wait_lock(200.0, locked);
        check("locks", locked, $sformatf("lock at %.1f us", first_lock_us));
        check("search_finished", sar_ends == 1 && sar_decisions >= 5,
              $sformatf("%0d decisions, %0d ends", sar_decisions, sar_ends));
        check("code_is_result", code == sar_code && !trial, $sformatf("code %b, search result %b", code, sar_code));
        check("no_recalibration", cal_steps == sar_decisions, $sformatf("%0d steps for %0d decisions", cal_steps,
                                                                        sar_decisions));

        // a request under hold is dropped
        held = code;
        steps = cal_steps;
        write_register(4'h0, 8'h0D);
        run_for(40.0);
        check("request_dropped", cal_steps == steps && code == held && lock,
              $sformatf("%0d steps, code %b", cal_steps - steps, code));

        // hold set during a recalibration lets it finish
        write_register(4'h0, 8'h09);
        wait_state(RECALIBRATE, 5.0, reached);
        for (int i = 0; i < 2000 && cal_steps == steps; i++) @(posedge ref_clock);
        write_register(4'h0, 8'h05);
        wait_state(LOCKED, 60.0, reached);
        repeat (2) @(posedge ref_clock);
        #1;
        check("recalibration_finished", reached && !trial && !dut.sequencer.testing && lock,
              $sformatf("state %0d, trial %b, lock %b", state_now(), trial, lock));
        steps = cal_steps;
        held = code;
        write_register(4'h0, 8'h0D);
        run_for(30.0);
        check("held_after_recalibration", cal_steps == steps && code == held,
              $sformatf("%0d steps, code %b", cal_steps - steps, code));
    endtask

    // S1: one-step recalibration after the final band, before lock
    task automatic case_recal_before_lock();
        bit reached;
        bit locked;
        int steps_at_final;
        int nulls_at_final;
        int lock_rises_at_final;
        fb_source = FROM_MODEL;
        reset_logic();
        wait_state(FINAL_SETTLE, 100.0, reached);
        check("reaches_final_band", reached, $sformatf("at %.1f us", us()));
        run_for(0.1);
        check("calibrated_code_applied", vforce && code == sar_code && !trial,
              $sformatf("vforce %b code %b search result %b", vforce, code, sar_code));
        wait_state(ACQUIRE_WAIT, 40.0, reached);
        steps_at_final = cal_steps;
        nulls_at_final = null_pulses;
        lock_rises_at_final = lock_rises;
        wait_state(RECAL_NULL, 40.0, reached);
        check("recalibrates", reached && lock_rises == lock_rises_at_final && !lock,
              $sformatf("recalibration starts at %.1f us, lock %b", us(), lock));
        wait_lock(60.0, locked);
        check("locks_after", locked && cal_steps - steps_at_final >= 1 && null_pulses == nulls_at_final + 1,
              $sformatf("%0d decisions and %0d null samples before lock", cal_steps - steps_at_final,
                        null_pulses - nulls_at_final));
        check("one_step_per_decision", far_trials == 0 && code_jumps == 0,
              $sformatf("%0d trial points beyond half a step, %0d jumps", far_trials, code_jumps));
        check("decisions_consistent", inconsistent == 0, $sformatf("%0d decisions disagree with the end code",
                                                                   inconsistent));
        $display("info %s: search result %b, code at lock %b", case_name, sar_code, code);
    endtask

    // S3 and loss of lock: a small steady error drops lock on the running count
    task automatic case_small_error(input real ratio);
        bit locked;
        real switched;
        real dropped;
        real error;
        int cycles;
        logic [7:0] status;
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);
        run_for(5.0);

        // carry on from a model edge at a slightly wrong rate, switching while both are high
        @(posedge model_fb);
        bench_aligned = 1'b0;
        bench_period = REF_NS / ratio;
        #1 -> bench_restart;
        #0.1 fb_source = FROM_BENCH;
        switched = us();
        error = ratio > 1.0 ? ratio - 1.0 : 1.0 - ratio;
        while (lock && us() < switched + 4.0 * REF_NS / error / 1000.0) @(posedge ref_clock);
        dropped = us();
        cycles = int'((dropped - switched) * 1000.0 / REF_NS);
        check("lock_drops", !lock && cycles > 0.8 / error && cycles < 3.0 / error + 10,
              $sformatf("lock dropped %0d cycles after a %.2f%% error, expected %0d to %0d", cycles,
                        (ratio - 1.0) * 100.0, int'(1.0 / error), int'(3.0 / error)));
        run_for(0.2);
        read_register(4'hC, status);
        check("sticky", status[4] && !status[0], $sformatf("status %b", status));
        check("no_trial_left", !trial && !cal_step, $sformatf("trial %b cal_step %b", trial, cal_step));

        // clear the flag and let the loop come back
        fb_source = FROM_MODEL;
        write_register(4'hC, 8'h10);
        read_register(4'hC, status);
        check("sticky_cleared", !status[4], $sformatf("status %b", status));
        wait_lock(200.0, locked);
        check("relocks", locked, $sformatf("lock again at %.1f us", us()));
        read_register(4'hC, status);
        check("sticky_stays_clear", !status[4], $sformatf("status %b", status));
    endtask

    task automatic case_loss_of_lock();
        bit locked;
        int falls;
        logic [7:0] status;
        logic [4:0] kept;
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);
        kept = code;

        // pull the ring beyond its control range
        scale_ring(0.5);
        falls = lock_falls;
        for (int i = 0; i < 500 && lock; i++) @(posedge ref_clock);
        repeat (2) @(posedge ref_clock);
        #1;
        check("lock_drops", lock_falls > falls && !lock, $sformatf("%0d drops, lock %b", lock_falls - falls, lock));
        check("code_kept", code == kept && !trial, $sformatf("code %b, before %b", code, kept));
        read_register(4'hC, status);
        check("sticky", status[4], $sformatf("status %b", status));
        scale_ring(1.0);
        wait_lock(200.0, locked);
        check("relocks", locked, $sformatf("lock again at %.1f us", us()));
        hold_lock(20.0, "relock");
    endtask

    // S4: the final band counts until two bands bracket the target
    task automatic case_bracketing(input real shift);
        real scale;
        bit reached;
        bit locked;
        int last;
        bit same_side;
        bit steps_of_one;
        bit nearer;
        fb_source = FROM_MODEL;
        reset_logic();
        wait_state(FINAL_SETTLE, 100.0, reached);

        // move the free-running frequency as a calibrated code can away from nominal supply,
        // toward the far end of the bank
        scale = (band >= 4'd8) ? 1.0 - shift : 1.0 + shift;
        scale_ring(scale);
        $display("info %s: frequency scaled by %.2f after calibration", case_name, scale);
        wait_state(ACQUIRE_WAIT, 40.0, reached);
        last = final_counts.size() - 1;
        foreach (final_counts[i])
            $display("info %s: final band step, band %0d count %0d", case_name, final_bands[i], final_counts[i]);
        same_side = 1'b1;
        steps_of_one = 1'b1;
        for (int i = 0; i < last; i++) begin
            if ((final_counts[i] > 64) != (final_counts[0] > 64) || final_counts[i] == 64) same_side = 1'b0;
            if (final_bands[i + 1] - final_bands[i] != (final_counts[0] > 64 ? 1 : -1)) steps_of_one = 1'b0;
        end
        check("several_steps", last >= 2, $sformatf("%0d bands counted", last + 1));
        check("steps_toward_target", same_side && steps_of_one, "one band a step, all but the last on one side");
        check("bracketed", last >= 1 && ((final_counts[last] > 64) != (final_counts[0] > 64) || final_counts[last] == 64),
              $sformatf("last two counts %0d and %0d", final_counts[last > 0 ? last - 1 : 0], final_counts[last]));
        // the band output is registered, so it shows a step back one edge after the state change
        @(posedge ref_clock);
        #1;
        if (last >= 1) begin
            int near_band;
            int distance_last;
            int distance_before;
            distance_last = final_counts[last] > 64 ? final_counts[last] - 64 : 64 - final_counts[last];
            distance_before = final_counts[last - 1] > 64 ? final_counts[last - 1] - 64 : 64 - final_counts[last - 1];
            near_band = distance_last < distance_before ? final_bands[last] : final_bands[last - 1];
            nearer = (band == near_band);
            check("nearer_kept", nearer, $sformatf("band %0d kept, nearer is %0d", band, near_band));
        end else begin
            check("nearer_kept", 1'b0, "no bracket to choose from");
        end
        wait_lock(100.0, locked);
        check("locks", locked, $sformatf("lock at %.1f us in band %0d", us(), band));
        scale_ring(1.0);
    endtask

    // S5: every accepted N restarts from the band search
    task automatic case_n_change();
        bit locked;
        bit reached;
        fb_source = FROM_MODEL;
        start_and_lock(16, locked);
        write_register(4'h1, 8'd24);
        @(posedge ref_clock);
        #1;
        check("lock_clears", !lock && p == 4'd8 && (state_now() == BAND_SETTLE),
              $sformatf("lock %b p %0d state %0d", lock, p, state_now()));
        wait_lock(150.0, locked);
        check("locks_at_24", locked, $sformatf("lock at %.1f us", us()));
        check_locked_state(24, "n24");
        write_register(4'h1, 8'd16);
        repeat (2) @(posedge ref_clock);
        wait_lock(150.0, locked);
        check("locks_at_16", locked, $sformatf("lock at %.1f us", us()));
        check_locked_state(16, "n16");

        // a write during the calibration leaves no trial code behind
        write_register(4'h1, 8'd20);
        wait_state(CALIBRATE, 100.0, reached);
        for (int i = 0; i < 2000 && !trial; i++) @(posedge ref_clock);
        write_register(4'h1, 8'd22);
        repeat (2) @(posedge ref_clock);
        #1;
        check("restart_during_search", state_now() == BAND_SETTLE && !trial && !cal_step && !az && !lock
                                       && p == 4'd6,
              $sformatf("state %0d trial %b cal_step %b p %0d", state_now(), trial, cal_step, p));
        wait_lock(150.0, locked);
        check("locks_at_22", locked, $sformatf("lock at %.1f us", us()));
    endtask

    // recalibration while locked, one step per decision, lock held
    task automatic case_recalibrate();
        bit locked;
        bit reached;
        int falls;
        int nulls;
        int steps;
        int start_code;
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);

        // raise the ring's supply sensitivity by about three code steps
        start_code = dut.sequencer.code_reg;
        for (int i = 0; i < $size(model.sens_table); i++)
            model.sens_table[i] = model.sens_table[i] + 0.3;
        model.cache_valid = 1'b0;
        supply = supply + 1e-6;
        #0.001 supply = supply - 1e-6;
        run_for(5.0);
        $display("info %s: sensitivity raised by 0.3 at code %b", case_name, code);
        falls = lock_falls;
        nulls = null_pulses;
        steps = cal_steps;
        far_trials = 0;
        code_jumps = 0;
        inconsistent = 0;
        write_register(4'h0, 8'h09);
        wait_state(RECALIBRATE, 5.0, reached);
        check("starts", reached && null_pulses == nulls + 1, $sformatf("%0d null samples", null_pulses - nulls));
        wait_state(LOCKED, 200.0, reached);
        repeat (2) @(posedge ref_clock);
        #1;
        check("ends", reached, $sformatf("%0d decisions, code %b", cal_steps - steps, code));
        check("lock_held", lock && lock_falls == falls, $sformatf("%0d drops", lock_falls - falls));
        check("one_step_per_decision", far_trials == 0 && code_jumps == 0,
              $sformatf("%0d trial points beyond half a step, %0d jumps", far_trials, code_jumps));
        check("decisions_consistent", inconsistent == 0, $sformatf("%0d decisions disagree with the end code",
                                                                   inconsistent));
        check("done", dut.cal_done && !dut.cal_fail && !trial, $sformatf("cal_done %b cal_fail %b", dut.cal_done,
                                                                        dut.cal_fail));
        check("moves_down", dut.sequencer.code_reg <= start_code - 2 && cal_steps - steps >= start_code
                                                                         - dut.sequencer.code_reg + 1,
              $sformatf("code %0d to %0d in %0d decisions", start_code, dut.sequencer.code_reg, cal_steps - steps));
    endtask

    // bypass and power-down, each followed by a whole start-up
    task automatic case_bypass();
        bit locked;
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);
        write_register(4'h0, 8'h03);
        repeat (3) @(posedge ref_clock);
        #1;
        check("bypass", bypass && pd && vforce && !lock, $sformatf("bypass %b pd %b vforce %b lock %b", bypass, pd,
                                                                    vforce, lock));
        run_for(5.0);
        check("bypass_held", bypass && pd && vforce && !lock && state_now() == BYPASS, "");
        pd_falls = 0;
        pd_falls_without_vforce = 0;
        write_register(4'h0, 8'h01);
        wait_lock(200.0, locked);
        check("restart_from_bypass", locked && !bypass && pd_falls == 1 && pd_falls_without_vforce == 0,
              $sformatf("lock %b, %0d power-up tries", lock, pd_falls));

        write_register(4'h0, 8'h00);
        repeat (3) @(posedge ref_clock);
        #1;
        check("power_down", pd && !vforce && !lock && !bypass, $sformatf("pd %b vforce %b lock %b", pd, vforce, lock));
        run_for(5.0);
        pd_falls = 0;
        write_register(4'h0, 8'h01);
        wait_lock(200.0, locked);
        check("restart_from_power_down", locked && pd_falls == 1, $sformatf("lock %b, %0d power-up tries", lock,
                                                                           pd_falls));
    endtask

    // N outside 16 to 24 is refused and flagged
    task automatic case_refused_n();
        bit locked;
        int falls;
        logic [7:0] value;
        logic [7:0] refused [4];
        refused = '{8'd15, 8'd25, 8'd0, 8'd200};
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);
        falls = lock_falls;
        foreach (refused[i]) begin
            write_register(4'hC, 8'h20);
            write_register(4'h1, refused[i]);
            read_register(4'hC, value);
            check($sformatf("refused_%0d", refused[i]), value[5] && p == 4'd4 && state_now() == LOCKED,
                  $sformatf("status %b p %0d state %0d", value, p, state_now()));
        end
        read_register(4'h1, value);
        check("n_kept", value == 8'd20, $sformatf("N reads %0d", value));
        check("lock_kept", lock && lock_falls == falls, $sformatf("%0d drops", lock_falls - falls));
        write_register(4'hC, 8'h20);
        read_register(4'hC, value);
        check("flag_cleared", !value[5], $sformatf("status %b", value));

        // the waits and trims read back
        write_register(4'hB, 8'd70);
        read_register(4'hB, value);
        check("step_wait_reads_back", value == 8'd70, $sformatf("reads %0d", value));
        write_register(4'h2, 8'h02);
        check("icp", icp == 2'd2, $sformatf("icp %0d", icp));
        write_register(4'h2, 8'h01);
        write_register(4'hB, 8'd64);
    endtask

    // band and code from the registers, with both searches skipped
    task automatic case_overrides();
        bit locked;
        fb_source = FROM_MODEL;
        reset_logic();
        write_register(4'h3, 8'd5);
        write_register(4'h4, 8'b10110);
        write_register(4'h0, 8'h31);
        wait_lock(200.0, locked);
        run_for(1.0);
        check("locks", locked, $sformatf("lock at %.1f us", us()));
        check("band_and_code", band == 4'd5 && code == 5'b10110 && !trial, $sformatf("band %0d code %b", band, code));
        check("no_search", band_windows == 0 && cal_steps == 0 && final_counts.size() == 0,
              $sformatf("%0d band windows, %0d decisions, %0d final band counts", band_windows, cal_steps,
                        final_counts.size()));
        check("not_calibrated", !dut.cal_done && !dut.cal_fail, $sformatf("cal_done %b", dut.cal_done));
        check("one_acquisition", vforce_rises == 1, $sformatf("vforce asserted %0d times", vforce_rises));

        // a recalibration request is dropped while the code is overridden
        write_register(4'h0, 8'h39);
        run_for(20.0);
        check("request_dropped", cal_steps == 0 && lock, $sformatf("%0d decisions, lock %b", cal_steps, lock));

        // clearing the overrides keeps band and code, and a recalibration starts from there
        write_register(4'h0, 8'h01);
        run_for(10.0);
        check("kept_after_clear", band == 4'd5 && code == 5'b10110 && lock,
              $sformatf("band %0d code %b lock %b", band, code, lock));
        write_register(4'h0, 8'h09);
        wait_state(RECALIBRATE, 5.0, locked);
        wait_state(LOCKED, 100.0, locked);
        repeat (2) @(posedge ref_clock);
        #1;
        check("recalibrates_after", locked && cal_steps > 0 && dut.cal_done && lock,
              $sformatf("%0d decisions, code %b", cal_steps, code));
    endtask

    // band from the register, code from the calibration
    task automatic case_band_override();
        bit locked;
        fb_source = FROM_MODEL;
        reset_logic();
        write_register(4'h3, 8'd5);
        write_register(4'h0, 8'h11);
        wait_lock(200.0, locked);
        repeat (2) @(posedge ref_clock);
        #1;
        check("locks", locked, $sformatf("lock at %.1f us", us()));
        check("band", band == 4'd5 && band_windows == 0 && final_counts.size() == 0,
              $sformatf("band %0d, %0d band windows, %0d final band counts", band, band_windows, final_counts.size()));
        check("calibrated", dut.cal_done && sar_ends == 1 && !trial, $sformatf("cal_done %b, code %b", dut.cal_done, code));
        check("one_acquisition", vforce_rises == 1, $sformatf("vforce asserted %0d times", vforce_rises));
    endtask

    // the supply gain lies beyond the code's reach
    task automatic case_cal_fail();
        bit locked;
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);
        check("cal_fail", dut.cal_fail && dut.cal_done, $sformatf("cal_fail %b cal_done %b", dut.cal_fail,
                                                                 dut.cal_done));
        check("end_code", code[3:0] == 4'hF && !trial, $sformatf("code %b", code));
        hold_lock(20.0, "still_locked");
        $display("cal_fail_flagged = %0d", (dut.cal_fail && lock) ? 1 : 0);
    endtask

    // C4: fb edges on ref edges with 5 ps of jitter qualify every acquisition
    task automatic case_fb_aligned_jitter();
        localparam int STARTS = 5;
        bit locked;
        int falls;
        int slowest;
        int restarts;
        int misses;
        int windows;
        int held;
        logic [7:0] status;
        fb_source = FROM_BENCH;
        bench_aligned = 1'b1;
        bench_offset = 0.0;
        bench_jitter = 0.005;
        -> bench_restart;

        // several starts in a row, each within the lock time limit
        held = 0;
        slowest = 0;
        restarts = 0;
        misses = 0;
        windows = 0;
        for (int i = 0; i < STARTS; i++) begin
            real started;
            acquire_windows = 0;
            acquire_misses = 0;
            acquire_restarts = 0;
            reset_logic();
            started = us();
            wait_lock(100.0, locked);
            if (locked) held++;
            if (int'(us() - started) > slowest) slowest = int'(us() - started);
            restarts += acquire_restarts;
            misses += acquire_misses;
            windows += acquire_windows;
            $display("info %s: start %0d, lock %b %.1f us after reset, %0d of %0d acquire windows missed 64",
                     case_name, i + 1, locked, us() - started, acquire_misses, acquire_windows);
        end
        check("every_start_locks", held == STARTS, $sformatf("%0d of %0d starts locked within 100 us, slowest %0d us",
                                                             held, STARTS, slowest));
        check("counts_exact", misses == 0 && restarts == 0,
              $sformatf("%0d of %0d acquire windows missed 64, %0d restarts", misses, windows, restarts));

        // one edge either way is still accepted, two are not
        falls = lock_falls;
        run_for(20.0);
        check("lock_held", lock && lock_falls == falls, $sformatf("%0d drops over 20 us", lock_falls - falls));
        bench_skip = 1;
        run_for(2.0);
        check("one_edge_missing_held", lock && lock_falls == falls, $sformatf("lock %b after one edge left out", lock));
        bench_extra = 2;
        run_for(2.0);
        check("one_edge_extra_held", lock && lock_falls == falls, $sformatf("lock %b after two edges added", lock));
        bench_extra = 1;
        run_for(2.0);
        read_register(4'hC, status);
        check("two_edges_extra_drops", !lock && lock_falls == falls + 1 && status[4],
              $sformatf("lock %b, %0d drops, status %b", lock, lock_falls - falls, status));
        bench_aligned = 1'b0;
        bench_jitter = 0.0;
    endtask

    // C5: a ring that stops after lock ends in ring_fail
    task automatic case_ring_stops();
        bit locked;
        bit reached;
        int searches;
        real stopped;
        logic [7:0] status;
        fb_source = FROM_MODEL;
        start_and_lock(20, locked);
        searches = band_searches;
        fb_source = DEAD_RING;
        stopped = us();
        wait_state(RING_FAIL, 300.0, reached);
        run_for(1.0);
        check("ring_fail", reached && dut.ring_fail, $sformatf("ring_fail %b %.1f us after the ring stopped",
                                                                 dut.ring_fail, us() - stopped));
        check("three_restarts", band_searches - searches == 3 && acquire_restarts == 3,
              $sformatf("%0d band searches, %0d restarts", band_searches - searches, acquire_restarts));
        check("not_busy", !dut.busy && pd && !vforce && !lock,
              $sformatf("busy %b pd %b vforce %b lock %b", dut.busy, pd, vforce, lock));
        read_register(4'hC, status);
        check("status", status[3] && status[4] && !status[6], $sformatf("status %b", status));

        // the ring comes back, and power-down then enable starts again
        fb_source = FROM_MODEL;
        write_register(4'h0, 8'h00);
        write_register(4'h0, 8'h01);
        wait_lock(200.0, locked);
        check("restart_locks", locked && !dut.ring_fail, $sformatf("lock %b ring_fail %b", lock, dut.ring_fail));
    endtask

    // C6: with the band overridden, a retry after eight misses skips the band search
    task automatic case_band_override_retry();
        bit locked;
        bit reached;
        int rises;
        fb_source = FROM_MODEL;
        reset_logic();
        write_register(4'h3, 8'd5);
        write_register(4'h0, 8'h11);
        wait_lock(200.0, locked);
        check("locks", locked, $sformatf("lock at %.1f us", us()));
        rises = vforce_rises;

        // hold the ring too slow for eight windows, then let it back
        scale_ring(0.5);
        for (int i = 0; i < 2000 && acquire_restarts == 0; i++) @(posedge ref_clock);
        repeat (2) @(posedge ref_clock);
        #1;
        check("retries", acquire_restarts == 1 && state_now() == ACQUIRE_WAIT,
              $sformatf("%0d restarts, state %0d", acquire_restarts, state_now()));
        scale_ring(1.0);
        wait_lock(200.0, locked);
        repeat (2) @(posedge ref_clock);
        #1;
        check("relocks", locked && acquire_restarts == 1 && !dut.ring_fail,
              $sformatf("lock %b, %0d restarts", lock, acquire_restarts));
        check("no_band_search", band_windows == 0 && final_counts.size() == 0 && vforce_rises == rises && band == 4'd5,
              $sformatf("%0d band windows, %0d final band counts, vforce asserted %0d times, band %0d", band_windows,
                        final_counts.size(), vforce_rises - rises, band));
        check("calibrated", dut.cal_done && sar_ends == 2 && !trial, $sformatf("cal_done %b, %0d searches, code %b",
                                                                               dut.cal_done, sar_ends, code));
    endtask

    // C7: clearing a hold set before the first calibration runs that calibration
    task automatic case_hold_before_calibration();
        bit locked;
        bit reached;
        int falls;
        int steps;
        real cleared;
        int ends;
        int rises;
        logic [7:0] status;
        fb_source = FROM_MODEL;
        reset_logic();
        write_register(4'h0, 8'h05);
        wait_lock(200.0, locked);
        repeat (2) @(posedge ref_clock);
        #1;
        check("locks_held", locked && code == 5'd0 && !dut.cal_done && sar_ends == 0,
              $sformatf("lock %b, code %b, cal_done %b, %0d searches", lock, code, dut.cal_done, sar_ends));

        // clear the hold while locked
        run_for(5.0);
        falls = lock_falls;
        cleared = us();
        write_register(4'h0, 8'h01);
        wait_state(CALIBRATE, 2.0, reached);
        check("calibration_starts", reached && lock_falls == falls + 1, $sformatf("calibration at %.1f us", us()));
        wait_lock(200.0, locked);
        repeat (2) @(posedge ref_clock);
        #1;
        read_register(4'hC, status);
        check("calibrated", locked && dut.cal_done && !dut.cal_fail && sar_ends == 1 && status[1] && !status[4],
              $sformatf("lock %b, cal_done %b cal_fail %b, %0d searches, status %b", lock, dut.cal_done, dut.cal_fail,
                        sar_ends, status));
        check("code", code != 5'd0 && !trial && code_point(code, 1'b0) - code_point(sar_code, 1'b0) <= 1.0
                      && code_point(sar_code, 1'b0) - code_point(code, 1'b0) <= 1.0,
              $sformatf("code %b, search result %b", code, sar_code));
        check("decisions_consistent", inconsistent == 0, $sformatf("%0d decisions disagree with the end code",
                                                                   inconsistent));
        $display("info %s: lock again %.1f us after the hold cleared, search result %b, code at lock %b", case_name,
                 us() - cleared, sar_code, code);

        // a later hold and clear starts nothing
        steps = cal_steps;
        write_register(4'h0, 8'h05);
        run_for(5.0);
        write_register(4'h0, 8'h01);
        run_for(20.0);
        check("nothing_after", cal_steps == steps && lock, $sformatf("%0d steps, lock %b", cal_steps - steps, lock));

        // a hold cleared during the final band step runs the calibration before lock
        reset_logic();
        ends = sar_ends;
        rises = lock_rises;
        write_register(4'h0, 8'h05);
        wait_state(FINAL_SETTLE, 100.0, reached);
        write_register(4'h0, 8'h01);
        wait_state(CALIBRATE, 40.0, reached);
        check("calibrates_before_lock", reached && lock_rises == rises && !lock,
              $sformatf("calibration at %.1f us, lock %b", us(), lock));
        wait_lock(200.0, locked);
        repeat (2) @(posedge ref_clock);
        #1;
        check("locks_calibrated", locked && dut.cal_done && !dut.cal_fail && sar_ends == ends + 1 && code != 5'd0,
              $sformatf("lock %b, cal_done %b, %0d searches, code %b", lock, dut.cal_done, sar_ends - ends, code));
    endtask

    // C8: the detector stays idle under vforce through the final band step and bypass
    task automatic case_forced_pfd_idle();
        bit locked;
        int cycles;
        fb_source = FROM_MODEL;
        start_and_lock(16, locked);
        check("pfd_idle_to_lock", pump_while_forced == 0,
              $sformatf("%0d pump samples over %0d forced intervals", pump_while_forced, vforce_rises));
        write_register(4'h0, 8'h03);
        cycles = forced_cycles;
        run_for(20.0);
        check("pfd_idle_in_bypass", pump_while_forced == 0 && forced_cycles - cycles >= 490,
              $sformatf("%0d pump samples over %0d cycles of bypass", pump_while_forced, forced_cycles - cycles));
    endtask

    // Run one case

    initial begin
        string name;
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        reg_we = 1'b0;
        rst_n = 1'b0;
        fb_source = FROM_MODEL;
        checks = 0;
        failed = 0;
        previous_state = OFF;
        if (!$value$plusargs("case=%s", name)) begin
            $display("error: no +case=NAME");
            $finish;
        end
        if (!$value$plusargs("temperature=%f", temperature)) temperature = 27.0;
        if (!$value$plusargs("supply=%f", supply)) supply = 1.2;
        case_name = name;
        clear_monitors();
        $display("case %s: start", case_name);
        $display("info %s: ring at %.0f C, supply %.3f V", case_name, temperature, supply);
        #1;

        if (name == "lock_n16") case_lock(16);
        else if (name == "lock_n24") case_lock(24);
        else if (name == "lock_cold_n16" || name == "lock_hot_n16" || name == "lock_cold_low_n16") case_lock(16);
        else if (name == "lock_cold_n24" || name == "lock_hot_n24" || name == "lock_hot_high_n24") case_lock(24);
        else if (name == "r1_fb_above") case_fb_offset(1.06, 15);
        else if (name == "r1_fb_below") case_fb_offset(0.94, 0);
        else if (name == "r1_fb_aligned") case_fb_aligned();
        else if (name == "r4_v5_dead_ring") case_dead_ring();
        else if (name == "r4_second_try") case_second_try();
        else if (name == "v5_power_up") case_power_up();
        else if (name == "r8_hold_during_search") case_hold();
        else if (name == "s1_recal_before_lock") case_recal_before_lock();
        else if (name == "s3_small_error_fast") case_small_error(1.005);
        else if (name == "s3_small_error_slow") case_small_error(0.995);
        else if (name == "s4_bracketing") case_bracketing(0.13);
        else if (name == "s5_n_change") case_n_change();
        else if (name == "loss_of_lock") case_loss_of_lock();
        else if (name == "recalibrate_locked") case_recalibrate();
        else if (name == "bypass_and_power_down") case_bypass();
        else if (name == "refused_n") case_refused_n();
        else if (name == "overrides") case_overrides();
        else if (name == "band_override") case_band_override();
        else if (name == "cal_fail") case_cal_fail();
        else if (name == "c4_fb_aligned_jitter") case_fb_aligned_jitter();
        else if (name == "c5_ring_stops_after_lock") case_ring_stops();
        else if (name == "c6_band_override_retry") case_band_override_retry();
        else if (name == "c7_hold_before_calibration") case_hold_before_calibration();
        else if (name == "c8_forced_pfd_idle") case_forced_pfd_idle();
        else begin
            $display("error: unknown case %s", name);
            $finish;
        end

        // the detector stays idle through every forced interval of every case
        check("pfd_idle_while_forced", pump_while_forced == 0,
              $sformatf("%0d pump samples over %0d forced intervals of %0d cycles in all", pump_while_forced,
                        vforce_rises, forced_cycles));

        $display("case %s: done, %0d checks, %0d failed", case_name, checks, failed);
        $finish;
    end

    // stop a case that hangs
    initial begin
        #2_000_000;
        $display("error: case %s ran past 2 ms", case_name);
        $finish;
    end

endmodule
