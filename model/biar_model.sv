// Biar loop model
`timescale 1ns/1fs

module biar_model (
    input  wire       \ref ,
    input  wire [3:0] band,
    input  wire [4:0] code,
    input  wire       trial,
    input  wire       cal_step,
    input  wire       null_sample,
    input  wire [3:0] p,
    input  wire [1:0] icp,
    input  wire       vforce,
    input  wire       az,
    input  wire       latch,
    input  wire       pd,
    input  wire       bypass,
    input  real       supply,
    input  real       temperature,
    output reg        fb,
    output reg        comp_out,
    output real       phase_error,
    output real       vctrl,
    output real       frequency,
    output integer    slips,
    output integer    ref_cycles
);

    localparam integer TEMPS = 3;
    localparam integer BANDS = 3;
    localparam integer LEVELS = 3;
    localparam integer SHAPE = 13;
    localparam integer TONE_POINTS = 2;
    // time constant of the supply correction's high-pass states, 1/(2 pi 10 MHz)
    localparam real    TONE_TAU = 1.5915494309189535e-8;
    localparam real    RELIN_S = 1e-9;
    localparam real    SETTLE_S = 5e-9;
    localparam real    IDLE_S = 200e-9;
    localparam integer FULL_SET = 2 * TEMPS * BANDS * LEVELS + 8 * TEMPS + TEMPS + BANDS + LEVELS + 8
                                + 2 * SHAPE + 12 + 5 * TONE_POINTS;

    // fitted parameters, overwritten from the file
    real temp_point [0:TEMPS-1];
    real band_point [0:BANDS-1];
    real vctrl_point [0:LEVELS-1];
    real freq_table [0:TEMPS*BANDS*LEVELS-1];
    real sens_table [0:TEMPS*BANDS*LEVELS-1];
    real comp_pos [0:TEMPS-1];
    real comp_neg [0:TEMPS-1];
    real code_pos [0:TEMPS-1];
    real code_neg [0:TEMPS-1];
    real step_zero [0:TEMPS-1];
    real step_pos [0:TEMPS-1];
    real step_neg [0:TEMPS-1];
    real header_step [0:TEMPS-1];
    real pump_up [0:3];
    real pump_down [0:3];
    real shape_up [0:SHAPE-1];
    real shape_down [0:SHAPE-1];
    real tone_freq [0:TONE_POINTS-1];
    real tone_raw_re [0:TONE_POINTS-1];
    real tone_raw_im [0:TONE_POINTS-1];
    real tone_branch_re [0:TONE_POINTS-1];
    real tone_branch_im [0:TONE_POINTS-1];
    real comp_vctrl, vdd_nominal;
    real filter_r, filter_c1, filter_c2;
    real pfd_delay_s, pfd_reset_s, divider_delay_s, ring_start_s;
    real vforce_v, comparator_offset_v, reference_period_s;
    real pulse_up_gain, pulse_down_gain;

    // adjustable from a testbench
    real freq_scale;

    // state at state_time
    real state_time;
    real charge, charge_now;
    real split, split_now;
    real cycles, cycles_now;
    real null_v;

    // high-pass states of the supply correction, raw path and branch
    real raw_z1, raw_z2, comp_z1, comp_z2;
    real raw_z1_now, raw_z2_now, comp_z1_now, comp_z2_now;
    reg  hp_fresh;

    // coefficients of the present interval
    real pump_i;
    real f_lin0, f_lin1, f_lin2;
    real g_lin0, g_hp0, g_hp1;
    real dev_raw, dev_comp;
    real raw_k1, raw_k2, comp_k1, comp_k2, code_gain;
    real ring_now;
    real sens_now, sens_header_now, gain_now;
    real lin_v, lin_f0, lin_kv;

    // divider and detector
    real target;
    reg  target_rise;
    reg  up, dn;
    reg  running;
    real start_at;
    real next_wake;
    real last_ref, last_fb;
    reg  ref_waiting;
    real az_sample;

    // tables at the present band and temperature
    real cache_log_freq [0:LEVELS-1];
    real cache_sens [0:LEVELS-1];
    real cache_comp_pos, cache_comp_neg, cache_code_pos, cache_code_neg;
    real cache_step_zero, cache_step_pos, cache_step_neg, cache_header, cache_comp_freq;
    real cached_temp;
    real poly0, poly1, poly2;
    real freq_poly0, freq_poly1, freq_poly2, sens_poly0, sens_poly1, sens_poly2;
    integer cached_band;
    reg  cache_valid;

    // bookkeeping
    event kick;
    reg  ready;
    reg  filter_held;
    real tau_f;
    integer error_updates;
    integer index_a, index_b, index_c;

    function automatic real lag3(input real x, input real x0, input real x1, input real x2,
                                 input real y0, input real y1, input real y2);
        lag3 = y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    function automatic real lag3_slope(input real x, input real x0, input real x1, input real x2,
                                       input real y0, input real y1, input real y2);
        lag3_slope = y0 * (2.0 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
                   + y1 * (2.0 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
                   + y2 * (2.0 * x - x0 - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    // Quadratic clamped the control window, straight outside it
    function automatic real window3(input real v, input real y0, input real y1, input real y2);
        real low, high;
        begin
            low = vctrl_point[0];
            high = vctrl_point[2];
            if (v < low)
                window3 = y0 + (v - low) * lag3_slope(low, low, vctrl_point[1], high, y0, y1, y2);
            else if (v > high)
                window3 = y2 + (v - high) * lag3_slope(high, low, vctrl_point[1], high, y0, y1, y2);
            else
                window3 = lag3(v, low, vctrl_point[1], high, y0, y1, y2);
        end
    endfunction

    function automatic integer slot(input integer t, input integer b, input integer k);
        slot = (t * BANDS + b) * LEVELS + k;
    endfunction

    function automatic real over_temp(input real t, input real y0, input real y1, input real y2);
        over_temp = lag3(t, temp_point[0], temp_point[1], temp_point[2], y0, y1, y2);
    endfunction

    // Log frequency at one control point, period linear in the bank capacitance
    function automatic real point_log_freq(input real b, input integer k, input real t);
        real per_temp [0:TEMPS-1];
        integer i;
        begin
            for (i = 0; i < TEMPS; i = i + 1)
                per_temp[i] = -$ln(lag3(b, band_point[0], band_point[1], band_point[2],
                                        1.0 / freq_table[slot(i, 0, k)], 1.0 / freq_table[slot(i, 1, k)],
                                        1.0 / freq_table[slot(i, 2, k)]));
            point_log_freq = over_temp(t, per_temp[0], per_temp[1], per_temp[2]);
        end
    endfunction

    function automatic real point_sensitivity(input real b, input integer k, input real t);
        real per_temp [0:TEMPS-1];
        integer i;
        begin
            for (i = 0; i < TEMPS; i = i + 1)
                per_temp[i] = lag3(b, band_point[0], band_point[1], band_point[2],
                                   sens_table[slot(i, 0, k)], sens_table[slot(i, 1, k)],
                                   sens_table[slot(i, 2, k)]);
            point_sensitivity = over_temp(t, per_temp[0], per_temp[1], per_temp[2]);
        end
    endfunction

    // Free-running frequency at code 0 and the characterisation supply
    function automatic real free_frequency(input real b, input real v, input real t);
        free_frequency = $exp(window3(v, point_log_freq(b, 0, t), point_log_freq(b, 1, t),
                                      point_log_freq(b, 2, t)));
    endfunction

    // Coefficients of the quadratic through the three control points
    task automatic quadratic(input real y0, input real y1, input real y2);
        real x0, x1, x2, d0, d1, d2;
        begin
            x0 = vctrl_point[0];
            x1 = vctrl_point[1];
            x2 = vctrl_point[2];
            d0 = y0 / ((x0 - x1) * (x0 - x2));
            d1 = y1 / ((x1 - x0) * (x1 - x2));
            d2 = y2 / ((x2 - x0) * (x2 - x1));
            poly2 = d0 + d1 + d2;
            poly1 = -(d0 * (x1 + x2) + d1 * (x0 + x2) + d2 * (x0 + x1));
            poly0 = d0 * x1 * x2 + d1 * x0 * x2 + d2 * x0 * x1;
        end
    endtask

    // Tables for the present band and temperature
    task automatic fill_cache();
        integer k;
        begin
            for (k = 0; k < LEVELS; k = k + 1) begin
                cache_log_freq[k] = point_log_freq(band, k, temperature);
                cache_sens[k] = point_sensitivity(band, k, temperature);
            end
            cache_comp_pos = over_temp(temperature, comp_pos[0], comp_pos[1], comp_pos[2]);
            cache_comp_neg = over_temp(temperature, comp_neg[0], comp_neg[1], comp_neg[2]);
            cache_code_pos = over_temp(temperature, code_pos[0], code_pos[1], code_pos[2]);
            cache_code_neg = over_temp(temperature, code_neg[0], code_neg[1], code_neg[2]);
            cache_step_zero = over_temp(temperature, step_zero[0], step_zero[1], step_zero[2]);
            cache_step_pos = over_temp(temperature, step_pos[0], step_pos[1], step_pos[2]);
            cache_step_neg = over_temp(temperature, step_neg[0], step_neg[1], step_neg[2]);
            cache_header = over_temp(temperature, header_step[0], header_step[1], header_step[2]);
            cache_comp_freq = $exp(window3(comp_vctrl, cache_log_freq[0], cache_log_freq[1],
                                           cache_log_freq[2]));
            quadratic(cache_log_freq[0], cache_log_freq[1], cache_log_freq[2]);
            freq_poly0 = poly0;
            freq_poly1 = poly1;
            freq_poly2 = poly2;
            quadratic(cache_sens[0], cache_sens[1], cache_sens[2]);
            sens_poly0 = poly0;
            sens_poly1 = poly1;
            sens_poly2 = poly2;
            cached_band = band;
            cached_temp = temperature;
            cache_valid = 1;
        end
    endtask

    function automatic real pump_shape(input real v, input integer rising);
        real position;
        integer k;
        begin
            position = v / vdd_nominal * (SHAPE - 1);
            if (position <= 0.0) k = 0;
            else if (position >= SHAPE - 1) k = SHAPE - 2;
            else k = $rtoi(position);
            position = position - k;
            if (position < 0.0) position = 0.0;
            if (position > 1.0) position = 1.0;
            if (rising)
                pump_shape = shape_up[k] + position * (shape_up[k + 1] - shape_up[k]);
            else
                pump_shape = shape_down[k] + position * (shape_down[k + 1] - shape_down[k]);
        end
    endfunction

    function automatic real vc_of(input real q, input real d);
        vc_of = (q + filter_c1 * d) / (filter_c1 + filter_c2);
    endfunction


    // Ring cycles gained dt after state_time
    function automatic real cycles_in(input real dt);
        real tf, tau, mu, e, em, gain;
        begin
            tf = tau_f;
            gain = f_lin0 * g_lin0 * dt + f_lin1 * g_lin0 * dt * dt / 2.0
                 + f_lin2 * g_lin0 * tf * (1.0 - $exp(-dt / tf));
            if (g_hp0 != 0.0 || g_hp1 != 0.0) begin
                tau = TONE_TAU;
                e = $exp(-dt / tau);
                mu = 1.0 / (1.0 / tf + 1.0 / tau);
                em = $exp(-dt / mu);
                gain = gain + f_lin0 * g_hp0 * tau * (1.0 - e)
                     + (f_lin0 * g_hp1 + f_lin1 * g_hp0) * (tau * tau * (1.0 - e) - tau * dt * e)
                     + f_lin1 * g_hp1 * (2.0 * tau * tau * tau * (1.0 - e)
                                         - (tau * dt * dt + 2.0 * tau * tau * dt) * e)
                     + f_lin2 * (g_hp0 * mu * (1.0 - em) + g_hp1 * (mu * mu * (1.0 - em) - mu * dt * em));
            end
            cycles_in = gain;
        end
    endfunction

    function automatic real rate_at(input real dt);
        real g;
        begin
            g = g_lin0 + (g_hp0 + g_hp1 * dt) * $exp(-dt / TONE_TAU);
            rate_at = (f_lin0 + f_lin1 * dt + f_lin2 * $exp(-dt / tau_f)) * g;
        end
    endfunction

    function automatic real now_s();
        now_s = $realtime * 1e-9;
    endfunction

    // Read name and value pairs
    task automatic load_params(input string path);
        integer handle, found, loaded;
        string name;
        real value;
        begin
            handle = $fopen(path, "r");
            if (handle == 0) begin
                $display("biar_model: cannot open %s", path);
                $fatal(1);
            end
            loaded = 0;
            while (!$feof(handle)) begin
                found = $fscanf(handle, "%s", name);
                if (found != 1) break;
                if (name.substr(0, 0) == "#") begin
                    found = $fgets(name, handle);
                    continue;
                end
                found = $fscanf(handle, "%f", value);
                if (found != 1) begin
                    $display("biar_model: no value for %s in %s", name, path);
                    $fatal(1);
                end
                // the pulse gains may be left out, and then stay at 1
                if (name == "pulse_up_gain") pulse_up_gain = value;
                else if (name == "pulse_down_gain") pulse_down_gain = value;
                else if (!store(name, value)) begin
                    $display("biar_model: unknown parameter %s in %s", name, path);
                    $fatal(1);
                end
                else loaded = loaded + 1;
            end
            $fclose(handle);
            if (loaded != FULL_SET) begin
                $display("biar_model: %0d parameters in %s, a full set is needed", loaded, path);
                $fatal(1);
            end
        end
    endtask

    // Indices after a name prefix, as in freq_1_2_0
    function automatic integer indices(input string name, input string prefix, input integer count);
        integer position, found, value, digits;
        integer values [0:2];
        begin
            indices = 0;
            index_a = 0;
            index_b = 0;
            index_c = 0;
            if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return 0;
            position = prefix.len();
            for (found = 0; found < count; found = found + 1) begin
                if (position >= name.len() || name[position] != "_") return 0;
                position = position + 1;
                value = 0;
                digits = 0;
                while (position < name.len() && name[position] >= "0" && name[position] <= "9") begin
                    value = value * 10 + (name[position] - "0");
                    position = position + 1;
                    digits = digits + 1;
                end
                if (digits == 0) return 0;
                values[found] = value;
            end
            if (position != name.len()) return 0;
            index_a = values[0];
            if (count > 1) index_b = values[1];
            if (count > 2) index_c = values[2];
            indices = 1;
        end
    endfunction

    function automatic integer store(input string name, input real value);
        begin
            store = 1;
            if (indices(name, "freq", 3) && index_a < TEMPS && index_b < BANDS && index_c < LEVELS)
                freq_table[slot(index_a, index_b, index_c)] = value;
            else if (indices(name, "sens", 3) && index_a < TEMPS && index_b < BANDS && index_c < LEVELS)
                sens_table[slot(index_a, index_b, index_c)] = value;
            else if (indices(name, "temp", 1) && index_a < TEMPS) temp_point[index_a] = value;
            else if (indices(name, "band", 1) && index_a < BANDS) band_point[index_a] = value;
            else if (indices(name, "vctrl", 1) && index_a < LEVELS) vctrl_point[index_a] = value;
            else if (indices(name, "comp_pos", 1) && index_a < TEMPS) comp_pos[index_a] = value;
            else if (indices(name, "comp_neg", 1) && index_a < TEMPS) comp_neg[index_a] = value;
            else if (indices(name, "code_pos", 1) && index_a < TEMPS) code_pos[index_a] = value;
            else if (indices(name, "code_neg", 1) && index_a < TEMPS) code_neg[index_a] = value;
            else if (indices(name, "step_zero", 1) && index_a < TEMPS) step_zero[index_a] = value;
            else if (indices(name, "step_pos", 1) && index_a < TEMPS) step_pos[index_a] = value;
            else if (indices(name, "step_neg", 1) && index_a < TEMPS) step_neg[index_a] = value;
            else if (indices(name, "header_step", 1) && index_a < TEMPS) header_step[index_a] = value;
            else if (indices(name, "pump_up", 1) && index_a < 4) pump_up[index_a] = value;
            else if (indices(name, "pump_down", 1) && index_a < 4) pump_down[index_a] = value;
            else if (indices(name, "shape_up", 1) && index_a < SHAPE) shape_up[index_a] = value;
            else if (indices(name, "shape_down", 1) && index_a < SHAPE) shape_down[index_a] = value;
            else if (name == "comp_vctrl") comp_vctrl = value;
            else if (indices(name, "tone_freq", 1) && index_a < TONE_POINTS) tone_freq[index_a] = value;
            else if (indices(name, "tone_raw_re", 1) && index_a < TONE_POINTS) tone_raw_re[index_a] = value;
            else if (indices(name, "tone_raw_im", 1) && index_a < TONE_POINTS) tone_raw_im[index_a] = value;
            else if (indices(name, "tone_branch_re", 1) && index_a < TONE_POINTS) tone_branch_re[index_a] = value;
            else if (indices(name, "tone_branch_im", 1) && index_a < TONE_POINTS) tone_branch_im[index_a] = value;
            else if (name == "vdd_nominal") vdd_nominal = value;
            else if (name == "filter_r") filter_r = value;
            else if (name == "filter_c1") filter_c1 = value;
            else if (name == "filter_c2") filter_c2 = value;
            else if (name == "pfd_delay_s") pfd_delay_s = value;
            else if (name == "pfd_reset_s") pfd_reset_s = value;
            else if (name == "divider_delay_s") divider_delay_s = value;
            else if (name == "ring_start_s") ring_start_s = value;
            else if (name == "vforce_v") vforce_v = value;
            else if (name == "comparator_offset_v") comparator_offset_v = value;
            else if (name == "reference_period_s") reference_period_s = value;
            else store = 0;
        end
    endfunction

    function automatic integer ndiv();
        ndiv = 16 + p;
    endfunction

    // Effective leg weights on each side of the compensation branch
    function automatic real weight_pos();
        weight_pos = code[4] ? 0.5 * trial : code[3:0];
    endfunction

    function automatic real weight_neg();
        weight_neg = code[4] ? code[3:0] : 0.5 * trial;
    endfunction

    function automatic real ring_supply();
        ring_supply = supply - (cal_step ? cache_header : 0.0);
    endfunction

    // Low-pass states of two cascaded high-pass sections after dt at a held input
    task automatic high_pass(input real u, input real z1, input real z2, input real dt,
                             output real z1_after, output real z2_after);
        real e;
        begin
            e = $exp(-dt / TONE_TAU);
            z1_after = u + (z1 - u) * e;
            z2_after = (z2 + (u - z1) * dt / TONE_TAU) * e;
        end
    endtask

    // Tone point nearest the ring's frequency, -1 when the file holds none
    function automatic integer tone_point(input real f);
        integer i;
        real distance, best;
        begin
            tone_point = -1;
            best = 0.0;
            for (i = 0; i < TONE_POINTS; i = i + 1)
                if (tone_freq[i] > 0.0 && f > 0.0) begin
                    distance = $ln(f / tone_freq[i]);
                    if (distance < 0.0) distance = -distance;
                    if (tone_point < 0 || distance < best) begin
                        tone_point = i;
                        best = distance;
                    end
                end
        end
    endfunction

    // State now, from the interval start and its coefficients
    task automatic advance();
        real dt, tf, total, d_inf;
        begin
            dt = now_s() - state_time;
            cycles_now = cycles;
            charge_now = charge;
            split_now = split;
            raw_z1_now = raw_z1;
            raw_z2_now = raw_z2;
            comp_z1_now = comp_z1;
            comp_z2_now = comp_z2;
            if (dt > 0.0) begin
                if (ring_now > 0.0) cycles_now = cycles + cycles_in(dt);
                if (!filter_held) begin
                    tf = tau_f;
                    total = filter_c1 + filter_c2;
                    d_inf = pump_i * filter_r * filter_c1 / total;
                    charge_now = charge + pump_i * dt;
                    split_now = d_inf + (split - d_inf) * $exp(-dt / tf);
                end
                high_pass(dev_raw, raw_z1, raw_z2, dt, raw_z1_now, raw_z2_now);
                high_pass(dev_comp, comp_z1, comp_z2, dt, comp_z1_now, comp_z2_now);
            end
            vctrl = vc_of(charge_now, split_now);
        end
    endtask

    // Start a new interval now
    task automatic rebase();
        begin
            advance();
            cycles = cycles_now;
            charge = charge_now;
            split = split_now;
            raw_z1 = raw_z1_now;
            raw_z2 = raw_z2_now;
            comp_z1 = comp_z1_now;
            comp_z2 = comp_z2_now;
            state_time = now_s();
        end
    endtask

    // New coefficients from the present state and inputs
    task automatic refresh();
        real v, f0, kv, scale, s_raw, s_comp, s_delta, term, dev_supply, dev_step, clamped, slope;
        real wp, wn, vddr;
        integer point;
        begin
            filter_held = vforce;
            if (vforce) begin
                charge = (filter_c1 + filter_c2) * vforce_v;
                split = 0.0;
            end
            v = vc_of(charge, split);

            // oscillator terms
            if (!cache_valid || cached_band !== band || cached_temp != temperature) fill_cache();
            clamped = v;
            if (clamped < vctrl_point[0]) clamped = vctrl_point[0];
            if (clamped > vctrl_point[2]) clamped = vctrl_point[2];
            slope = freq_poly1 + 2.0 * freq_poly2 * clamped;
            f0 = $exp(freq_poly0 + clamped * (freq_poly1 + clamped * freq_poly2) + slope * (v - clamped));
            kv = f0 * slope * freq_scale;
            scale = cache_comp_freq / f0;
            f0 = f0 * freq_scale;
            wp = weight_pos();
            wn = weight_neg();
            term = scale * (wp * cache_code_pos + wn * cache_code_neg);
            s_raw = sens_poly0 + clamped * (sens_poly1 + clamped * sens_poly2)
                  + (sens_poly1 + 2.0 * sens_poly2 * clamped) * (v - clamped);
            s_comp = scale * (wp * cache_comp_pos + wn * cache_comp_neg);
            s_delta = cache_step_zero + scale * (wp * cache_step_pos + wn * cache_step_neg);
            sens_now = s_raw + s_comp;
            sens_header_now = s_raw + s_comp + s_delta;
            gain_now = kv;

            // supply terms, the compensation against its held null
            vddr = ring_supply();
            dev_supply = (supply - vdd_nominal) / vdd_nominal;
            dev_step = (vddr - supply) / vdd_nominal;
            if (null_sample) null_v = vddr;
            dev_comp = (vddr - null_v) / vdd_nominal;
            dev_raw = dev_supply + dev_step;
            if (hp_fresh) begin
                raw_z1 = dev_raw;
                comp_z1 = dev_comp;
                raw_z2 = 0.0;
                comp_z2 = 0.0;
                hp_fresh = 0;
            end

            // Correction that is zero at DC and brings the response at 10 MHz to the fitted raw
            // and branch values: K1 h + K2 h^2 with h = j/(1 + j) there, so K1 = 2 Re d and
            // K2 = 2 (Im d - Re d) for a missing part d.
            point = tone_point(f0);
            if (point < 0) begin
                raw_k1 = 0.0;
                raw_k2 = 0.0;
                comp_k1 = 0.0;
                comp_k2 = 0.0;
            end else begin
                raw_k1 = 2.0 * (tone_raw_re[point] - s_raw);
                raw_k2 = 2.0 * (tone_raw_im[point] - (tone_raw_re[point] - s_raw));
                comp_k1 = 2.0 * ((wp - wn) * tone_branch_re[point] - s_comp);
                comp_k2 = 2.0 * ((wp - wn) * tone_branch_im[point]
                                 - ((wp - wn) * tone_branch_re[point] - s_comp));
            end
            code_gain = 1.0 + term;
            lin_v = v;
            lin_f0 = f0;
            lin_kv = kv;
            g_lin0 = (1.0 + term) * (1.0 + s_raw * dev_supply + (s_raw + s_delta) * dev_step
                                     + s_comp * dev_comp);
            ring_now = running ? f0 * g_lin0 : 0.0;
            refresh_filter();
        end
    endtask

    // Pump and filter terms, about the last linearisation point
    task automatic refresh_filter();
        real v, total, d_inf;
        integer trim;
        begin
            total = filter_c1 + filter_c2;
            v = vc_of(charge, split);
            vctrl = v;
            trim = icp;
            pump_i = 0.0;
            // A pulse that runs alone delivers less than its DC current, because the pump's switch
            // nodes share charge with vctrl as it moves. While both run, both give their DC current.
            if (!filter_held) begin
                if (up) pump_i = pump_i + pump_up[trim] * pump_shape(v, 1) * (dn ? 1.0 : pulse_up_gain);
                if (dn) pump_i = pump_i - pump_down[trim] * pump_shape(v, 0) * (up ? 1.0 : pulse_down_gain);
            end
            d_inf = filter_held ? 0.0 : pump_i * filter_r * filter_c1 / total;
            f_lin0 = lin_f0 + lin_kv * ((charge + filter_c1 * d_inf) / total - lin_v);
            f_lin1 = filter_held ? 0.0 : lin_kv * pump_i / total;
            f_lin2 = filter_held ? 0.0 : lin_kv * filter_c1 * (split - d_inf) / total;
            g_hp0 = code_gain * ((raw_k1 + raw_k2) * (dev_raw - raw_z1) - raw_k2 * raw_z2
                                 + (comp_k1 + comp_k2) * (dev_comp - comp_z1) - comp_k2 * comp_z2);
            g_hp1 = -code_gain * (raw_k2 * (dev_raw - raw_z1) + comp_k2 * (dev_comp - comp_z1)) / TONE_TAU;
            frequency = running ? rate_at(0.0) : 0.0;
        end
    endtask

    // Shorter intervals while the pump runs or the filter settles
    function automatic real interval_limit();
        if (up || dn) interval_limit = RELIN_S;
        else if (split > 5e-3 || split < -5e-3) interval_limit = SETTLE_S;
        else interval_limit = IDLE_S;
    endfunction

    // Time of the next divider toggle, or a re-linearisation point
    task automatic plan();
        real need, dt, horizon, rate, got;
        integer step;
        begin
            horizon = interval_limit();
            next_wake = state_time + horizon;
            if (next_wake < now_s()) next_wake = now_s();
            if (!running && start_at > 0.0 && start_at < next_wake) next_wake = start_at;
            if (running) begin
                need = target - cycles;
                dt = now_s() - state_time;
                rate = rate_at(dt);
                if (rate > 0.0) begin
                    dt = dt + (need - cycles_in(dt)) / rate;
                    for (step = 0; step < 30; step = step + 1) begin
                        got = cycles_in(dt) - need;
                        rate = rate_at(dt);
                        if (rate <= 0.0) break;
                        dt = dt - got / rate;
                        if (got < 1e-7 && got > -1e-7) break;
                    end
                    if (state_time + dt < next_wake) next_wake = state_time + dt;
                    if (next_wake < now_s()) next_wake = now_s();
                end
            end
        end
    endtask

    // New interval for changed inputs
    task automatic update();
        begin
            rebase();
            refresh();
            plan();
            -> kick;
        end
    endtask

    // Same interval, new target
    task automatic replan();
        begin
            plan();
            -> kick;
        end
    endtask

    // Toggle fb when the ring reaches the divider target
    task automatic service();
        reg started;
        begin
            advance();
            started = 0;
            if (!running && start_at > 0.0 && now_s() >= start_at - 1e-15) begin
                running = 1;
                start_at = 0.0;
                started = 1;
            end
            if (running && cycles_now >= target - 1e-6) begin
                // hold fb high for one ring cycle, as the divider's retimed pulse
                if (target_rise) begin
                    fb <= #(divider_delay_s * 1e9) 1'b1;
                    target = target + 1.0;
                end else begin
                    fb <= #(divider_delay_s * 1e9) 1'b0;
                    target = target + (ndiv() - 1.0);
                end
                target_rise = !target_rise;
            end
            if (started || now_s() - state_time >= interval_limit() - 1e-15) update();
            else replan();
        end
    endtask

    // Stop the ring and clear the divider
    task automatic halt();
        begin
            running = 0;
            start_at = 0.0;
            cycles = 0.0;
            target = 0.0;
            target_rise = 1;
            fb <= 1'b0;
        end
    endtask

    // Put the loop in lock at a control voltage, first fb edge at fb_time
    task automatic preset_lock(input real v, input real fb_time);
        real rate, dt;
        begin
            rebase();
            charge = (filter_c1 + filter_c2) * v;
            split = 0.0;
            running = 1;
            start_at = 0.0;
            refresh();
            rate = rate_at(0.0);
            dt = fb_time - divider_delay_s - now_s();
            cycles = 0.0;
            target = rate * dt;
            target_rise = 1;
            fb <= 1'b0;
            up = 0;
            dn = 0;
            plan();
            -> kick;
        end
    endtask

    function automatic real vctrl_for(input real f_target, input real b, input real t);
        real v, f;
        integer step;
        begin
            v = 0.55;
            for (step = 0; step < 40; step = step + 1) begin
                f = free_frequency(b, v, t);
                v = v - (f - f_target) / ((free_frequency(b, v + 1e-3, t) - free_frequency(b, v - 1e-3, t)) / 2e-3);
            end
            vctrl_for = v;
        end
    endfunction

    initial begin : setup
        string path;
        ready = 0;
        filter_held = 0;
        cache_valid = 0;
        error_updates = 0;
        freq_scale = 1.0;
        pulse_up_gain = 1.0;
        pulse_down_gain = 1.0;
        if (!$value$plusargs("params=%s", path)) begin
            $display("biar_model: no +params=FILE");
            $fatal(1);
        end
        load_params(path);
        tau_f = filter_r * filter_c1 * filter_c2 / (filter_c1 + filter_c2);
        state_time = 0.0;
        charge = 0.0;
        split = 0.0;
        cycles = 0.0;
        raw_z1 = 0.0;
        raw_z2 = 0.0;
        comp_z1 = 0.0;
        comp_z2 = 0.0;
        hp_fresh = 1;
        dev_raw = 0.0;
        raw_k1 = 0.0;
        raw_k2 = 0.0;
        comp_k1 = 0.0;
        comp_k2 = 0.0;
        code_gain = 1.0;
        g_hp0 = 0.0;
        g_hp1 = 0.0;
        null_v = vdd_nominal;
        up = 0;
        dn = 0;
        fb = 0;
        comp_out = 0;
        slips = 0;
        ref_cycles = 0;
        phase_error = 0.0;
        running = 0;
        start_at = 0.0;
        target = 0.0;
        target_rise = 1;
        last_ref = -1.0;
        last_fb = -1.0;
        ref_waiting = 0;
        az_sample = 0.0;
        dev_comp = 0.0;
        #0;
        ready = 1;
        if (pd || bypass) halt();
        else start_at = ring_start_s;
        advance();
        update();
    end

    // Scheduler
    initial begin : scheduler
        real wait_ns;
        wait (ready);
        forever begin
            wait_ns = (next_wake - now_s()) * 1e9;
            if (wait_ns < 0.0) wait_ns = 0.0;
            fork : waiter
                begin
                    #(wait_ns);
                    service();
                end
                @(kick);
            join_any
            disable waiter;
        end
    end

    // Ring power and start
    always @(pd or bypass) if (ready) begin
        rebase();
        if (pd || bypass) halt();
        else start_at = now_s() + ring_start_s;
        update();
    end

    // Inputs that change the oscillator or the filter
    always @(band or code or trial or cal_step or null_sample or icp or vforce or supply or temperature) if (ready) begin
        advance();
        if (vforce) begin
            up = 0;
            dn = 0;
        end
        update();
    end

    // Phase detector
    always @(posedge \ref ) if (ready) begin
        advance();
        ref_cycles = ref_cycles + 1;
        if (!pd && !vforce) begin
            if (up) slips = slips + 1;

            // check vforce again when up lands, because vforce can rise on this same ref edge
            fork
                begin
                    #(pfd_delay_s * 1e9);
                    if (!pd && !vforce) up <= 1'b1;
                end
            join_none
        end
        if (last_fb >= 0.0 && now_s() - last_fb < reference_period_s / 2.0) begin
            phase_error = last_fb - now_s();
            error_updates = error_updates + 1;
            ref_waiting = 0;
        end else
            ref_waiting = 1;
        last_ref = now_s();
    end

    always @(posedge fb) if (ready) begin
        advance();
        if (!pd && !vforce) begin
            if (dn) slips = slips + 1;
            fork
                begin
                    #(pfd_delay_s * 1e9);
                    if (!pd && !vforce) dn <= 1'b1;
                end
            join_none
        end
        if (ref_waiting && now_s() - last_ref < reference_period_s / 2.0) begin
            phase_error = now_s() - last_ref;
            error_updates = error_updates + 1;
            ref_waiting = 0;
        end
        last_fb = now_s();
    end

    always @(up or dn) if (ready) begin
        rebase();
        if (up && dn) begin
            up <= #(pfd_reset_s * 1e9) 1'b0;
            dn <= #(pfd_reset_s * 1e9) 1'b0;
        end
        refresh_filter();
        plan();
        -> kick;
    end

    // Comparator
    always @(az) if (ready) begin
        advance();
        az_sample = vctrl;
    end

    always @(posedge latch) if (ready) begin
        advance();
        comp_out <= (vctrl - az_sample) > comparator_offset_v;
    end

endmodule
