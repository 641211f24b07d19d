// Biar model testbench
`timescale 1ns/1fs

module model_tb;

    reg        ref_clock;
    reg        rst_n;
    reg  [3:0] reg_addr;
    reg  [7:0] reg_wdata;
    reg        reg_we;
    wire [7:0] reg_rdata;
    wire       lock;
    wire [3:0] band, p, logic_band, logic_p;
    wire [4:0] code, logic_code;
    wire [1:0] icp, logic_icp;
    wire       trial, cal_step, null_sample, vforce, az, latch, pd, bypass;
    wire       logic_trial, logic_cal_step, logic_null_sample, logic_vforce, logic_az, logic_latch;
    wire       logic_pd, logic_bypass;
    wire       fb, comp_out;
    real       supply, temperature;
    real       phase_error, vctrl, frequency;
    integer    slips, ref_cycles;

    // testbench drive when no logic runs
    reg        own_drive;
    reg  [3:0] tb_band, tb_p;
    reg  [4:0] tb_code;
    reg  [1:0] tb_icp;
    reg        tb_vforce, tb_pd, tb_az, tb_latch, tb_cal_step;

    real    reference_ns;
    integer ndiv;
    string  scenario;

    assign band = own_drive ? tb_band : logic_band;
    assign code = own_drive ? tb_code : logic_code;
    assign p = own_drive ? tb_p : logic_p;
    assign icp = own_drive ? tb_icp : logic_icp;
    assign trial = own_drive ? 1'b0 : logic_trial;
    assign cal_step = own_drive ? tb_cal_step : logic_cal_step;
    assign null_sample = own_drive ? 1'b0 : logic_null_sample;
    assign vforce = own_drive ? tb_vforce : logic_vforce;
    assign az = own_drive ? tb_az : logic_az;
    assign latch = own_drive ? tb_latch : logic_latch;
    assign pd = own_drive ? tb_pd : logic_pd;
    assign bypass = own_drive ? 1'b0 : logic_bypass;

    biar_model dut (
        .\ref (ref_clock), .band(band), .code(code), .trial(trial), .cal_step(cal_step),
        .null_sample(null_sample), .p(p), .icp(icp), .vforce(vforce), .az(az), .latch(latch),
        .pd(pd), .bypass(bypass), .supply(supply), .temperature(temperature),
        .fb(fb), .comp_out(comp_out), .phase_error(phase_error), .vctrl(vctrl),
        .frequency(frequency), .slips(slips), .ref_cycles(ref_cycles)
    );

`ifdef WITH_LOGIC
    biar_logic control (
        .\ref (ref_clock), .fb(fb), .rst_n(rst_n), .comp_out(comp_out), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .lock(lock),
        .band(logic_band), .code(logic_code), .trial(logic_trial), .cal_step(logic_cal_step),
        .null_sample(logic_null_sample), .p(logic_p), .icp(logic_icp), .vforce(logic_vforce),
        .az(logic_az), .latch(logic_latch), .pd(logic_pd), .bypass(logic_bypass)
    );
`else
    assign reg_rdata = 8'h00;
    assign lock = 1'b0;
    assign {logic_band, logic_code, logic_p, logic_icp} = 15'd0;
    assign {logic_trial, logic_cal_step, logic_null_sample, logic_vforce} = 4'b0000;
    assign {logic_az, logic_latch, logic_pd, logic_bypass} = 4'b0010;
`endif

    localparam [3:0] ADDR_CONTROL = 4'h0;
    localparam [3:0] ADDR_DIVIDE = 4'h1;
    localparam [3:0] ADDR_PUMP = 4'h2;
    localparam [3:0] ADDR_STATUS = 4'hC;

    function automatic integer int_arg(input string name, input integer fallback);
        integer value;
        if ($value$plusargs({name, "=%d"}, value)) int_arg = value;
        else int_arg = fallback;
    endfunction

    function automatic real real_arg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) real_arg = value;
        else real_arg = fallback;
    endfunction

    // Reference with real edges at a fixed period
    task automatic reference_from(input real first_ns);
        fork
            begin
                #(first_ns - $realtime);
                forever begin
                    ref_clock = 1;
                    #(reference_ns / 2.0);
                    ref_clock = 0;
                    #(reference_ns / 2.0);
                end
            end
        join_none
    endtask

    task automatic bus_write(input [3:0] address, input [7:0] data);
        begin
            @(negedge ref_clock);
            reg_addr = address;
            reg_wdata = data;
            reg_we = 1;
            @(negedge ref_clock);
            reg_we = 0;
        end
    endtask

    task automatic bus_read(input [3:0] address, output [7:0] data);
        begin
            @(negedge ref_clock);
            reg_addr = address;
            @(negedge ref_clock);
            data = reg_rdata;
        end
    endtask

    // Reset, set N, and wait for lock; returns the time from reset release in us
    task automatic start_up(input integer n, input real timeout_us, output real lock_us);
        real released;
        begin
            rst_n = 0;
            repeat (4) @(posedge ref_clock);
            @(negedge ref_clock);
            rst_n = 1;
            released = $realtime;

            // write after the logic's reset synchroniser has let go
            repeat (4) @(posedge ref_clock);
            bus_write(ADDR_DIVIDE, n);
            bus_write(ADDR_PUMP, int_arg("icp", 1));
            fork : wait_lock
                wait (lock === 1'b1);
                #(timeout_us * 1e3);
            join_any
            disable wait_lock;
            lock_us = lock === 1'b1 ? ($realtime - released) * 1e-3 : -1.0;
        end
    endtask

    // Locked at a given control voltage, then a phase step
    task automatic run_step();
        real lock_vctrl, step_ps, first_fb_ns;
        integer cycles, index, seen;
        begin
            own_drive = 1;
            lock_vctrl = real_arg("vctrl", 0.55);
            step_ps = real_arg("step_ps", 1000.0);
            cycles = int_arg("cycles", 10);
            tb_pd = 0;
            #1;
            dut.freq_scale = 1.0;
            dut.freq_scale = ndiv * 1e9 / reference_ns
                           / dut.free_frequency(tb_band, lock_vctrl, temperature);
            first_fb_ns = 100.0;
            dut.preset_lock(lock_vctrl, first_fb_ns * 1e-9);
            $display("preset band %0d vctrl %.4f V ndiv %0d icp %0d scale %.5f", tb_band, lock_vctrl,
                     ndiv, tb_icp, dut.freq_scale);
            reference_from(first_fb_ns + step_ps * 1e-3);
            seen = dut.error_updates;
            for (index = 0; index < cycles; index = index + 1) begin
                wait (dut.error_updates > seen);
                seen = dut.error_updates;
                $display("error %0d %.6e", index, phase_error);
            end
            $display("slips %0d", slips);
        end
    endtask

    // One calibration decision by hand, from lock
    task automatic run_header();
        real lock_vctrl, start_v, settle_ns;
        begin
            own_drive = 1;
            lock_vctrl = real_arg("vctrl", 0.55);
            settle_ns = real_arg("settle_us", 3.0) * 1e3;
            tb_pd = 0;
            #1;
            dut.freq_scale = 1.0;
            dut.freq_scale = ndiv * 1e9 / reference_ns
                           / dut.free_frequency(tb_band, lock_vctrl, temperature);
            dut.preset_lock(lock_vctrl, 100e-9);
            reference_from(100.0);
            #(settle_ns);
            @(negedge ref_clock);
            tb_az = 1;
            @(negedge ref_clock);
            tb_az = 0;
            start_v = vctrl;
            tb_cal_step = 1;
            #(settle_ns);
            @(negedge ref_clock);
            tb_latch = 1;
            @(negedge ref_clock);
            $display("header start %.6f end %.6f comp_out %0d sens %.4f sens_header %.4f gain %.6e slips %0d",
                     start_v, vctrl, comp_out, dut.sens_now, dut.sens_header_now, dut.gain_now, slips);
            tb_latch = 0;
            tb_cal_step = 0;
        end
    endtask

    // Lock time for each N from reset
    task automatic run_lock();
        integer n, first, last;
        real lock_us;
        reg [7:0] status;
        begin
            first = int_arg("first", 16);
            last = int_arg("last", 24);
            reference_from(20.0);
            for (n = first; n <= last; n = n + 1) begin
                start_up(n, real_arg("timeout_us", 300.0), lock_us);
                bus_read(ADDR_STATUS, status);
                $display("lock n %0d time_us %.3f band %0d code %0d vctrl %.4f status %02h slips %0d",
                         n, lock_us, band, code, vctrl, status, slips);
            end
        end
    endtask

    // Supply tone after calibration, output phase against an even clock
    task automatic run_jitter();
        real lock_us, settle_us, tone_us, measure_us, amplitude, tone_hz, step_ns, nominal;
        real t0, t_sample, error, low, high, period, lock_vctrl;
        integer index, steps;
        reg [7:0] status;
        begin
            settle_us = real_arg("settle_us", 20.0);
            tone_us = real_arg("tone_us", 6.0);
            measure_us = real_arg("measure_us", 3.0);
            amplitude = real_arg("amplitude", 0.01);
            tone_hz = real_arg("tone_hz", 10e6);
            step_ns = 0.5;
            nominal = supply;
            reference_from(20.0);
            start_up(ndiv, real_arg("timeout_us", 300.0), lock_us);
            if (lock_us < 0.0) begin
                $display("jitter n %0d no_lock", ndiv);
            end else begin
                #(settle_us * 1e3);
                bus_read(ADDR_STATUS, status);
                lock_vctrl = vctrl;
                period = reference_ns * 1e-9 / ndiv;
                low = 1.0;
                high = -1.0;
                t0 = $realtime;
                steps = $rtoi(tone_us * 1e3 / step_ns);
                for (index = 1; index <= steps; index = index + 1) begin
                    #(step_ns);
                    supply = nominal + amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * ($realtime - t0) * 1e-9);
                    if (($realtime - t0) * 1e-3 >= tone_us - measure_us) begin
                        t_sample = dut.state_time;
                        error = t_sample - dut.cycles * period;
                        if (error < low) low = error;
                        if (error > high) high = error;
                    end
                end
                supply = nominal;
                $display("jitter n %0d pp_ps %.3f lock_us %.3f band %0d code %0d vctrl %.4f vctrl_lock %.6f sens %.4f sens_header %.4f status %02h slips %0d",
                         ndiv, (high - low) * 1e12, lock_us, band, code, vctrl, lock_vctrl, dut.sens_now,
                         dut.sens_header_now, status, slips);
            end
        end
    endtask

    // Supply tone at a held control voltage with no loop, ring cycles printed at every supply step
    task automatic run_tone();
        real tone_us, amplitude, tone_hz, step_ns, nominal, t0;
        integer index, steps;
        begin
            own_drive = 1;
            tb_vforce = 1;
            tb_pd = 0;
            tone_us = real_arg("tone_us", 0.3);
            amplitude = real_arg("amplitude", 0.01);
            tone_hz = real_arg("tone_hz", 10e6);
            step_ns = real_arg("step_ns", 0.1);
            nominal = supply;
            #(real_arg("settle_us", 0.2) * 1e3);
            t0 = $realtime;
            steps = $rtoi(tone_us * 1e3 / step_ns);
            for (index = 1; index <= steps; index = index + 1) begin
                #(step_ns);
                supply = nominal + amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * ($realtime - t0) * 1e-9);
                #0;
                $display("tone t_ns %.6f since_ns %.6f supply %.9f cycles %.9f", dut.state_time * 1e9,
                         $realtime - t0, supply, dut.cycles);
            end
            supply = nominal;
        end
    endtask

    // Temperature ramp in lock with one recalibration half way
    task automatic run_ramp();
        real lock_us, t_start, t_end, ramp_us, step_ns, v_low, v_high;
        integer index, steps, band_changes, slips_before, recals, busy_seen, lost, lost_at_start;
        reg [3:0] band_before;
        reg [7:0] status;
        reg [4:0] code_before;
        begin
            t_start = real_arg("t_start", 25.0);
            t_end = real_arg("t_end", 85.0);
            ramp_us = real_arg("ramp_us", 1000.0);
            step_ns = real_arg("step_ns", 200.0);
            temperature = t_start;
            reference_from(20.0);
            start_up(ndiv, real_arg("timeout_us", 300.0), lock_us);
            if (lock_us < 0.0) begin
                $display("ramp n %0d from %.1f no_lock", ndiv, t_start);
            end else begin
                #(5000.0);
                band_before = band;
                code_before = code;
                slips_before = slips;
                band_changes = 0;
                recals = 0;
                busy_seen = 0;
                lost = 0;
                lost_at_start = 0;
                v_low = vctrl;
                v_high = vctrl;
                $display("ramp start n %0d band %0d code %0d vctrl %.4f temp %.1f", ndiv, band, code,
                         vctrl, temperature);
                steps = $rtoi(ramp_us * 1e3 / step_ns);
                fork : monitors
                    begin
                        #(ramp_us * 1e3 / 2.0);
                        bus_write(ADDR_CONTROL, 8'h09);
                    end
                    forever begin
                        @(band);
                        band_changes = band_changes + 1;
                    end
                    forever begin
                        @(negedge lock);
                        lost = lost + 1;
                    end
                    forever begin
                        #(1000.0);
                        bus_read(ADDR_STATUS, status);
                        if (status[6] && status[0] && !busy_seen) begin
                            busy_seen = 1;
                            lost_at_start = lost;
                        end
                        if (busy_seen && !status[6]) begin
                            if (status[0] && lost == lost_at_start) recals = recals + 1;
                            busy_seen = 0;
                        end
                    end
                join_none

                // ramp the temperature
                for (index = 1; index <= steps; index = index + 1) begin
                    #(step_ns);
                    temperature = t_start + (t_end - t_start) * index / steps;
                    if (vctrl < v_low) v_low = vctrl;
                    if (vctrl > v_high) v_high = vctrl;
                end
                disable monitors;
                bus_read(ADDR_STATUS, status);
                $display("ramp n %0d from %.1f to %.1f slips %0d band_changes %0d recals %0d lost %0d vctrl_min %.4f vctrl_max %.4f band %0d code %0d to %0d status %02h",
                         ndiv, t_start, t_end, slips - slips_before, band_changes, recals, lost, v_low,
                         v_high, band_before, code_before, code, status);
            end
        end
    endtask

    initial begin
        ref_clock = 0;
        rst_n = 0;
        reg_addr = 0;
        reg_wdata = 0;
        reg_we = 0;
        own_drive = 0;
        reference_ns = real_arg("reference_ns", 40.0);
        tb_band = int_arg("band", 4);
        tb_code = int_arg("code", 0);
        ndiv = int_arg("ndiv", 24);
        tb_p = ndiv - 16;
        tb_icp = int_arg("icp", 1);
        tb_vforce = 0;
        tb_pd = 1;
        tb_az = 0;
        tb_latch = 0;
        tb_cal_step = 0;
        supply = real_arg("supply", 1.2);
        temperature = real_arg("temperature", 25.0);
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "step";
        if (scenario == "step") run_step();
        else if (scenario == "lock") run_lock();
        else if (scenario == "header") run_header();
        else if (scenario == "jitter") run_jitter();
        else if (scenario == "ramp") run_ramp();
        else if (scenario == "tone") run_tone();
        else begin
            $display("unknown scenario %s", scenario);
            $fatal(1);
        end
        $display("done");
        $finish;
    end

endmodule
