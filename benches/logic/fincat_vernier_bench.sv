`timescale 1ns / 1ps
`default_nettype none

module fincat_vernier_bench;
    // BENCH SENSOR AND LIMITS
    localparam real C0        = 2.0e-12;   // Ca, Cb = C0 (1 +- x)
    localparam real CPAD      = 0.5e-12;   // board pad on each side
    localparam int  CODE_TOL  = 16;        // |CODE - 2048 N| within 1 % FS
    localparam int  OVR_CODE  = 1024;
    localparam real PERIOD_NS = 10.0;
    localparam int  US        = 100;       // clock cycles in 1 us
    localparam real STEP_TOL  = 2.0;       // a stored crossing against CMP's edge, in T/K steps

    localparam int FIRST_CODE = 400 * US;  // enable to the first code, with margin
    localparam int NEXT_CODE  = 90 * US;

    // DEVICE AND MODELS
    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    real        avdd = 1.2, avss = 0.0, iref = 1.0e-6, vr = 0.4;
    real        pada, padb;
    real        x_now;
    wire        cmp_model, clk_s, ph;
    logic       cmp_bench = 1'b0, from_bench = 1'b0;   // CMP placed by the bench
    wire        cmp = from_bench ? cmp_bench : cmp_model;
    wire [9:0]  sw;
    wire        en_a, valid, cal_done, err, ovr, ver_en, stop, kstart, clkv;
    wire [11:0] code, code_raw;
    wire [15:0] code_fine;
    wire [3:0]  trim;

    always #5 clk = ~clk;

    fincat_afe u_afe (
        .AVDD(avdd), .AVSS(avss), .IREF(iref), .VR(vr), .PADA(pada), .PADB(padb), .SW(sw),
        .EN_A(en_a), .CMP(cmp_model)
    );

    fincat_vernier u_ring (
        .AVDD(avdd), .AVSS(avss), .EN(ver_en), .CMP(cmp), .KSTART(kstart), .STOP(stop),
        .TRIM(trim), .CLKV(clkv), .CLK_S(clk_s), .PH(ph)
    );

    fincat_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw), .en_a(en_a), .code(code),
        .code_raw(code_raw), .valid(valid), .cal_done(cal_done), .err(err), .ovr(ovr),
        .ver(1'b1), .clk_s(clk_s), .ph(ph), .code_fine(code_fine), .ver_en(ver_en), .stop(stop),
        .kstart(kstart), .trim(trim), .clkv(clkv)
    );

    `include "fincat_bench_checks.svh"

    // RING SETTINGS
    // The model's periods as it starts, and settings that put K at trim 1 with trim 0 below
    // K = 8, so the search takes trim 1.
    real  periods [16];
    logic ring_moved = 1'b0;       // the ring's period moved since cal 0

    function automatic real d0_ns();
        return (u_ring.start - u_ring.setup) * 1.0e9;
    endfunction

    task automatic ring_defaults();
        for (int t = 0; t < 16; t++) u_ring.period[t] = periods[t];
        u_ring.scale = 1.0;
    endtask

    // Trims 2 and up 3 % faster each, below the clock's period soon after trim 1.
    task automatic ring_at_trim1(input real k_trim1, input real k_trim0);
        u_ring.period[0] = PERIOD_NS * (1.0 + 1.0 / k_trim0) * 1.0e-9;
        u_ring.period[1] = PERIOD_NS * (1.0 + 1.0 / k_trim1) * 1.0e-9;
        for (int t = 2; t < 16; t++) u_ring.period[t] = u_ring.period[t - 1] / 1.03;
        u_ring.scale = 1.0;
    endtask

    function automatic real k_of(input int t);
        return PERIOD_NS / (u_ring.scale * u_ring.period[t] * 1.0e9 - PERIOD_NS);
    endfunction

    // The trim that cal 0 should take: the first after one whose K is below 8.
    function automatic int expected_trim();
        for (int t = 1; t < 16; t++)
            if (k_of(t) >= 8.0 && k_of(t - 1) > 0.0 && k_of(t - 1) < 8.0) return t;
        return -1;
    endfunction

    // MONITORS
    // ERR falls only while CAL_DONE is high; VALID never comes with ERR or without CAL_DONE;
    // each stored crossing in vernier units lies within STEP_TOL steps of CMP's edge, one
    // period and d0 later, where its residue came and the ring is as calibrated; CLKV runs only
    // from a ring start until two periods after its stop.
    realtime ramp_t = 0.0, cmp_t = 0.0;
    real     a_delay = 0.0;        // the last conversion A ramp's CMP rise after its start
    always @(posedge cmp) begin
        cmp_t = $realtime;
        if (u_ctrl.state == u_ctrl.S_RAMP && u_ctrl.phase == u_ctrl.P_CONV && !u_ctrl.path_b)
            a_delay = cmp_t - ramp_t;
    end
    always @(posedge clk) if (u_ctrl.ramp_start) ramp_t = $realtime;

    logic    check_next = 1'b0, check_b = 1'b0;
    real     worst_steps = 0.0;     // largest |deviation| of a stored crossing, this case
    always @(posedge clk) begin
        check_next <= u_ctrl.v_write && u_ctrl.v_ready && !ring_moved;
        check_b    <= !u_ctrl.path_b;
    end

    logic err_seen = 1'b0;
    int   clkv_late = 0;           // CLKV edges more than two periods after the ring stopped
    int   stopped_for = 0;
    always @(negedge clk) begin
        real stored, steps;
        if (rst_n) begin
            if (err_seen && !err) check_monitor(0, cal_done, "err fell with cal_done low");
            if (valid) check_monitor(1, !err && cal_done, "valid with err or without cal_done");
            if (check_next && u_ctrl.k != 0) begin
                stored = check_b ? u_ctrl.t2 : u_ctrl.t1;
                steps  = (stored * PERIOD_NS / u_ctrl.k - (cmp_t - ramp_t) - PERIOD_NS -
                          d0_ns()) * u_ctrl.k / PERIOD_NS;
                if ((steps < 0.0 ? -steps : steps) > worst_steps)
                    worst_steps = steps < 0.0 ? -steps : steps;
                check_monitor(2, steps <= STEP_TOL && steps >= -STEP_TOL,
                              $sformatf("stored %s crossing %0.0f is %.2f steps off CMP's edge",
                                        check_b ? "B" : "A", stored, steps));
            end
            if (u_ctrl.state == u_ctrl.S_PRE && u_ctrl.phase == u_ctrl.P_CAL0 &&
                u_ctrl.trim == 4'h0 && u_ctrl.count == 0)
                cal_starts++;
            stopped_for = u_ring.running ? 0 : stopped_for + 1;
        end
        err_seen = err;
    end
    logic clkv_rose = 1'b0;
    always @(posedge clkv) clkv_rose = 1'b1;
    always @(negedge clk) begin
        if (clkv_rose && !u_ring.running && stopped_for > 2) clkv_late++;
        clkv_rose = 1'b0;
    end

    // BENCH STEPS
    task automatic disable_all();
        en = 1'b0;
        from_bench = 1'b0;
        release ph;
        ring_defaults();
        cycles(5 * US);
    endtask

    task automatic enable_and_calibrate(input real x);
        logic ok;
        set_x(x);
        en = 1'b1;
        `UNTIL(cal_done, FIRST_CODE, ok)
        check(ok && !err, "no calibration");
        // a ring just under K = 8 can count 8, so the trim may be one before the first whose
        // K reaches 8
        check(u_ctrl.trim == expected_trim() ||
              (u_ctrl.trim == expected_trim() - 1 && k_of(u_ctrl.trim) > 7.0),
              $sformatf("trim %0d, the ring's first K from 8 is at %0d", u_ctrl.trim,
                        expected_trim()));
        check(u_ctrl.k >= 8 && u_ctrl.k <= 64 &&
              u_ctrl.k + 1.0 > k_of(u_ctrl.trim) && u_ctrl.k - 1.0 < k_of(u_ctrl.trim),
              $sformatf("K %0d for a ring at %.2f", u_ctrl.k, k_of(u_ctrl.trim)));
    endtask

    // Codes at each x of xs, each exact against its stored counts and CODE_FINE near 32768 N.
    real xs [$];
    task automatic convert_each();
        foreach (xs[i]) begin
            set_x(xs[i]);
            expect_code(i == 0 ? 2 * NEXT_CODE : NEXT_CODE);
            check(magnitude($signed(code_fine) - 16 * $signed(code)) <= 8 || code == 12'h7ff ||
                  code == 12'h800, $sformatf("code_fine %0d against code %0d",
                                             $signed(code_fine), $signed(code)));
        end
    endtask

    // CASES
    task automatic range_case(input string name, input real k_trim1);
        begin_case(name);
        disable_all();
        ring_at_trim1(k_trim1, 5.0);
        enable_and_calibrate(0.0);
        xs = '{0.25, -0.5, 0.0};
        convert_each();
        case_info = $sformatf("K=%0d trim=%0d worst %.2f steps, %s", u_ctrl.k, u_ctrl.trim,
                              worst_steps, case_info);
        end_case();
    endtask

    initial begin
        real  natural, tc, r, t_first, rise, inl, worst_inl, stored [$], phases [$];
        logic ok, got;
        int   first, k_before, last;

        for (int t = 0; t < 16; t++) periods[t] = u_ring.period[t];
        set_x(0.0);
        cycles(10);
        rst_n = 1'b1;
        cycles(10);

        // calibration and conversions on the model's ring
        begin_case("vernier calibrate");
        worst_steps = 0.0;
        enable_and_calibrate(0.0);
        case_info = $sformatf("trim=%0d K=%0d (ring %.2f) d0=%.2f ns", u_ctrl.trim, u_ctrl.k,
                              k_of(u_ctrl.trim), d0_ns());
        end_case();

        begin_case("vernier conversions");
        xs = '{-0.5, -0.25, 0.0, 0.25, 0.5, 0.7};
        convert_each();
        case_info = $sformatf("worst %.2f steps, %s", worst_steps, case_info);
        end_case();

        // R6-1: the A crossing swept over one clock period in 0.1 ns steps, from 50 ns before
        // its own; the stored count must rise with it, by K over the period
        begin_case("crossing swept over one period");
        set_x(0.0);
        expect_code(NEXT_CODE);
        expect_code(NEXT_CODE);
        natural = a_delay;
        worst_inl = 0.0;
        for (int i = 0; i <= 100; i++) begin
            `UNTIL(u_ctrl.state == u_ctrl.S_RAMP && u_ctrl.phase == u_ctrl.P_CONV &&
                   !u_ctrl.path_b, 2 * NEXT_CODE, ok)
            check(ok, "no conversion A ramp");
            cmp_bench = 1'b0;
            from_bench = 1'b1;
            tc = ramp_t + natural - 50.0 + 0.1 * i;
            #(tc - $realtime) cmp_bench = 1'b1;
            `UNTIL(u_ctrl.state == u_ctrl.S_PRE && u_ctrl.count == 8, 10 * US, ok)
            cmp_bench = 1'b0;
            `UNTIL(u_ctrl.v_write && u_ctrl.path_b, 10 * US, ok)
            check(ok, "no residue written");
            cycles(1);
            stored.push_back(u_ctrl.t1);
            r = PERIOD_NS * $ceil((tc - ramp_t) / PERIOD_NS) - (tc - ramp_t);
            phases.push_back(r);
            from_bench = 1'b0;
            expect_code(NEXT_CODE);
        end
        rise = stored[100] - stored[0];
        check(rise > k_of(u_ctrl.trim) - 1.5 && rise < k_of(u_ctrl.trim) + 1.5,
              $sformatf("rise %0.0f over one period, K %.2f", rise, k_of(u_ctrl.trim)));
        for (int i = 1; i <= 100; i++) begin
            check(stored[i] >= stored[i - 1] && stored[i] <= stored[i - 1] + 1,
                  $sformatf("count %0.0f then %0.0f at r = %.1f ns", stored[i - 1], stored[i],
                            phases[i]));
            inl = stored[i] - stored[0] - rise * i / 100.0;
            if ((inl < 0.0 ? -inl : inl) > worst_inl) worst_inl = inl < 0.0 ? -inl : inl;
        end
        check(worst_inl <= 1.0, $sformatf("%.2f steps from the line", worst_inl));
        case_info = $sformatf("rise %0.0f for K %.2f over 10 ns from r = %.1f ns, %.2f steps from the line",
                              rise, k_of(u_ctrl.trim), phases[0], worst_inl);
        end_case();

        // residues near 0, T/2, d0 and T, each against the line of the sweep
        foreach (phases[i]) begin
            if (i == 0) continue;
            last = i - 1;
            if ((phases[last] < 0.15 && phases[i] > PERIOD_NS - 0.15) ||
                (phases[last] > PERIOD_NS / 2.0 && phases[i] <= PERIOD_NS / 2.0) ||
                (phases[last] > d0_ns() && phases[i] <= d0_ns())) begin
                begin_case($sformatf("residue near %.1f ns", phases[i]));
                check(stored[i] >= stored[last] && stored[i] <= stored[last] + 1,
                      $sformatf("count %0.0f then %0.0f", stored[last], stored[i]));
                case_info = $sformatf("r %.1f -> %.1f ns: count %0.0f -> %0.0f", phases[last],
                                      phases[i], stored[last], stored[i]);
                end_case();
            end
        end

        // the ends of the K range
        range_case("K near 8 at trim 1", 8.2);
        range_case("K near 64 at trim 1", 63.9);

        // R6-3: a ring faster than the clock already at the slowest trim has the pattern of a
        // slower one; the search refuses it
        begin_case("T_S below T at the first trim");
        disable_all();
        for (int t = 0; t < 16; t++) u_ring.period[t] = (9.5e-9) / (1.0 + 0.01 * t);
        set_x(0.0);
        en = 1'b1;
        expect_restarts(FIRST_CODE);
        ring_defaults();
        `UNTIL(cal_done, FIRST_CODE, ok)
        check(ok, "no calibration after the fault");
        expect_code(NEXT_CODE);
        end_case();

        // R6-4: the ring's period moves by 0.5 % after cal 0 at K near 50; the K count before
        // the next conversion restarts calibration
        begin_case("ring period moved 0.5 % after cal 0");
        disable_all();
        ring_at_trim1(50.0, 5.0);
        enable_and_calibrate(0.0);
        expect_code(2 * NEXT_CODE);
        k_before = u_ctrl.k;
        u_ring.scale = 1.005;
        ring_moved = 1'b1;
        `UNTIL(!cal_done, 2 * NEXT_CODE, ok)
        check(ok && err, "calibration kept after the ring moved");
        `UNTIL(cal_done, FIRST_CODE, ok)
        check(ok, "no calibration after the move");
        ring_moved = 1'b0;
        expect_code(NEXT_CODE);
        case_info = $sformatf("K %0d, then %0d after recalibration; %s", k_before, u_ctrl.k,
                              case_info);
        end_case();

        begin_case("ring period moved 0.2 % at K near 16");
        disable_all();
        ring_at_trim1(16.0, 5.0);
        enable_and_calibrate(0.0);
        expect_code(2 * NEXT_CODE);
        k_before = u_ctrl.k;
        u_ring.scale = 1.002;
        ring_moved = 1'b1;
        xs = '{0.25, -0.25};
        convert_each();
        ring_moved = 1'b0;
        check(cal_done, "calibration lost for a drift within one count");
        case_info = $sformatf("K %0d held; %s", k_before, case_info);
        end_case();

        // detector stuck: no residue and no K count, so ERR and no code; then recovery
        for (int value = 0; value < 2; value++) begin
            if (value) begin_case("detector stuck high");
            else       begin_case("detector stuck low");
            disable_all();
            enable_and_calibrate(0.25);
            expect_code(2 * NEXT_CODE);
            if (value) force ph = 1'b1;
            else       force ph = 1'b0;
            wait_valid(3 * NEXT_CODE, got);
            check(!got, "a code with the detector stuck");
            check(err, "err low with the detector stuck");
            release ph;
            `UNTIL(cal_done, FIRST_CODE, ok)
            check(ok, "no calibration after the fault");
            expect_code(NEXT_CODE);
            end_case();
        end

        // an abort in cal 0, then a good calibration
        begin_case("abort in cal 0");
        disable_all();
        set_x(0.5);
        en = 1'b1;
        `UNTIL(u_ctrl.phase == u_ctrl.P_CAL0 && u_ctrl.state == u_ctrl.S_PRE &&
               u_ctrl.count == u_ctrl.V_KARM + 20, FIRST_CODE, ok)
        check(ok, "cal 0 not reached");
        en = 1'b0;
        cycles(20);
        check(stop && !kstart && !clkv && !ver_en, "ring not stopped by the abort");
        disable_all();
        enable_and_calibrate(0.5);
        expect_code(2 * NEXT_CODE);
        end_case();

        begin_case("clkv only while the ring runs");
        check(clkv_late == 0, $sformatf("%0d CLKV edges with the ring stopped", clkv_late));
        case_info = $sformatf("%0d late edges", clkv_late);
        end_case();

        // SUMMARY
        foreach (missed[i]) $display("missed: %s", missed[i]);
        $display("vernier_failures = %0d", failures);
        $finish(0);
    end
endmodule

`undef UNTIL
`default_nettype wire
