module knitpath_model;

    // loop
    real vref;
    real a1, a2, c1, c2;
    real beta1, beta2;
    real kick;
    real tau1, slew1, t_phase;
    real x1_limit;
    real offset;

    // input switch, sampled transfer
    real h0, h1, h2, h3;

    // noise per sample, input-referred
    real sigma_ph1, sigma_ph2, sigma_flicker;

    // OTA1 gain against differential output, OTA2 gain
    localparam int GAIN_POINTS = 16;
    real gain_x[GAIN_POINTS];
    real gain_a[GAIN_POINTS];
    real gain_sum[GAIN_POINTS];
    real ground_zero;
    int  gain_n;
    localparam int SOLVE_STEPS = 3;
    real gain2;

    // run
    string mode, held_file, replay_file;
    int    cycles;
    real   dc, amplitude, tone_freq;
    int    tone_start;
    longint unsigned seed;

    real x1, x2, u, us, w;
    int  v;
    real held_ph1, held_ph2;

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model: parameter %s missing", name);
        return value;
    endfunction

    // xorshift64*, then Box-Muller
    function automatic real uniform();
        seed = seed ^ (seed >> 12);
        seed = seed ^ (seed << 25);
        seed = seed ^ (seed >> 27);
        return (real'((seed * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss(input real sigma);
        real r, phi;
        r = $sqrt(-2.0 * $ln(uniform()));
        phi = 6.283185307179586 * uniform();
        return sigma * r * $cos(phi);
    endfunction

    function automatic real gain_at(input real x);
        real s;
        if (x <= gain_x[0]) return gain_a[0];
        for (int i = 1; i < gain_n; i++)
            if (x <= gain_x[i]) begin
                s = (x - gain_x[i-1]) / (gain_x[i] - gain_x[i-1]);
                return gain_a[i-1] + s * (gain_a[i] - gain_a[i-1]);
            end
        return gain_a[gain_n-1];
    endfunction

    // integral of dv/A(v) where A is linear from a_lo to a_hi
    function automatic real segment_integral(input real lo, input real hi, input real a_lo,
                                             input real a_hi);
        if ($abs(a_hi - a_lo) <= 1e-9 * a_lo) return (hi - lo) / a_lo;
        return (hi - lo) * $ln(a_hi / a_lo) / (a_hi - a_lo);
    endfunction

    // integral of dv/A(v) from the table's first point, A linear between points and flat beyond
    function automatic real gain_integral(input real x);
        real s;
        if (x <= gain_x[0]) return (x - gain_x[0]) / gain_a[0];
        for (int i = 1; i < gain_n; i++)
            if (x <= gain_x[i]) begin
                s = (x - gain_x[i-1]) / (gain_x[i] - gain_x[i-1]);
                return gain_sum[i-1] + segment_integral(
                    gain_x[i-1], x, gain_a[i-1], gain_a[i-1] + s * (gain_a[i] - gain_a[i-1]));
            end
        return gain_sum[gain_n-1] + (x - gain_x[gain_n-1]) / gain_a[gain_n-1];
    endfunction

    // virtual ground of OTA1 with its differential output at x, the large-signal relation
    function automatic real ground(input real x);
        return ground_zero - gain_integral(x);
    endfunction

    // slew at slew1 until the remaining step is slew1*tau1, then exponential
    function automatic real settle(input real start, input real target);
        real step, sign, t_slew;
        step = target - start;
        sign = (step < 0.0) ? -1.0 : 1.0;
        if (step * sign <= slew1 * tau1)
            return target - step * $exp(-t_phase / tau1);
        t_slew = step * sign / slew1 - tau1;
        if (t_slew >= t_phase)
            return start + sign * slew1 * t_phase;
        return target - sign * slew1 * tau1 * $exp(-(t_phase - t_slew) / tau1);
    endfunction

    function automatic real clip(input real x);
        if (x > x1_limit) return x1_limit;
        if (x < -x1_limit) return -x1_limit;
        return x;
    endfunction

    // one clock cycle: phi1 samples and decides, phi2 integrates
    task automatic step_cycle(input real u_in, input int v_forced);
        real drive, g2, alpha2, target, start, x1_sampled;

        us = h0 + h1 * u_in + h2 * u_in * u_in + h3 * u_in * u_in * u_in
             + gauss(sigma_ph1) + gauss(sigma_flicker);
        w = us + c1 * x1 + c2 * x2 + offset;
        v = (v_forced != 0) ? v_forced : ((w > 0.0) ? 1 : -1);
        held_ph1 = x1;
        x1_sampled = x1;

        // charge balance on Ci1, the virtual ground e from the gain table at the output held
        // through phi1 (x1) and at the settled output x:
        // x - e(x)/beta1 = x1 - (1/beta1 - a1) e(x1) + a1 (us - v vref), solved by Newton steps
        drive = x1 - (1.0 / beta1 - a1) * ground(x1) + a1 * (us + gauss(sigma_ph2) - v * vref);
        target = drive;
        for (int i = 0; i < SOLVE_STEPS; i++)
            target -= (target - ground(target) / beta1 - drive)
                      / (1.0 + 1.0 / (beta1 * gain_at(target)));
        start = x1 + kick * (v * vref - us);
        x1 = clip(settle(start, target));
        held_ph2 = x1;

        g2 = 1.0 / (1.0 + 1.0 / (gain2 * beta2));
        alpha2 = (1.0 + (1.0 / beta2 - a2) / gain2) * g2;
        x2 = alpha2 * x2 + g2 * a2 * x1_sampled;
    endtask

    initial begin
        int fd_out, fd_in, got, v_in;
        real seed_real, u_in;

        vref = need("vref");
        a1 = need("a1");
        a2 = need("a2");
        c1 = need("c1");
        c2 = need("c2");
        beta1 = need("beta1");
        beta2 = need("beta2");
        kick = need("kick");
        tau1 = need("tau1");
        slew1 = need("slew1");
        t_phase = need("t_phase");
        x1_limit = need("x1_limit");
        offset = need("offset");
        h0 = need("h0");
        h1 = need("h1");
        h2 = need("h2");
        h3 = need("h3");
        sigma_ph1 = need("sigma_ph1");
        sigma_ph2 = need("sigma_ph2");
        sigma_flicker = need("sigma_flicker");
        gain2 = need("gain2");
        gain_n = int'(need("gain_points"));
        if (gain_n < 2 || gain_n > GAIN_POINTS)
            $fatal(1, "model: gain_points = %0d outside 2..%0d", gain_n, GAIN_POINTS);
        for (int i = 0; i < gain_n; i++) begin
            gain_x[i] = need($sformatf("gain_x%0d", i));
            gain_a[i] = need($sformatf("gain_a%0d", i));
        end
        gain_sum[0] = 0.0;
        for (int i = 1; i < gain_n; i++) begin
            if (gain_x[i] <= gain_x[i-1] || gain_a[i] <= 0.0 || gain_a[i-1] <= 0.0)
                $fatal(1, "model: gain table point %0d out of order or not positive", i);
            gain_sum[i] = gain_sum[i-1] + segment_integral(gain_x[i-1], gain_x[i], gain_a[i-1],
                                                           gain_a[i]);
        end
        ground_zero = gain_integral(0.0);
        seed_real = need("seed");
        seed = longint'(seed_real) * 64'd2654435761 + 64'd88172645463325252;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model: mode missing");
        if (!$value$plusargs("held=%s", held_file)) $fatal(1, "model: held file missing");
        x1 = need("x1_start");
        x2 = need("x2_start");

        fd_out = $fopen(held_file, "w");
        if (fd_out == 0) $fatal(1, "model: can't write %s", held_file);

        if (mode == "loop") begin
            // closed loop on dc plus a sine from cycle tone_start; writes cycle, bit, held x1 of both phases
            cycles = int'(need("cycles"));
            dc = need("dc");
            amplitude = need("amplitude");
            tone_freq = need("tone_cycles_per_sample");
            tone_start = int'(need("tone_start"));
            for (int n = 0; n < cycles; n++) begin
                u = dc + amplitude * $sin(6.283185307179586 * tone_freq * real'(n - tone_start));
                step_cycle(u, 0);
                $fwrite(fd_out, "%0d %0d %.9e %.9e\n", n, v, held_ph1, held_ph2);
            end
        end else if (mode == "replay") begin
            // the transistor run's own input and bits, one cycle a line
            if (!$value$plusargs("replay=%s", replay_file)) $fatal(1, "model: replay file missing");
            fd_in = $fopen(replay_file, "r");
            if (fd_in == 0) $fatal(1, "model: can't read %s", replay_file);
            cycles = 0;
            while (!$feof(fd_in)) begin
                got = $fscanf(fd_in, "%f %d\n", u_in, v_in);
                if (got != 2) break;
                if (v_in != 1 && v_in != -1) $fatal(1, "model: bit %0d in %s", v_in, replay_file);
                step_cycle(u_in, v_in);
                $fwrite(fd_out, "%0d %0d %.9e %.9e\n", cycles, v, held_ph1, held_ph2);
                cycles++;
            end
            $fclose(fd_in);
            if (cycles == 0) $fatal(1, "model: no cycles in %s", replay_file);
        end else
            $fatal(1, "model: mode %s is neither loop nor replay", mode);

        $fclose(fd_out);
        $display("model: %0d cycles", cycles);
        $finish;
    end

endmodule
