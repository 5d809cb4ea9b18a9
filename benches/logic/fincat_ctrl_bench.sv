`timescale 1ns / 1ps
`default_nettype none

module fincat_ctrl_bench;
    // BENCH SENSOR AND LIMITS
    localparam real C0         = 2.0e-12;   // Ca, Cb = C0 (1 +- x)
    localparam real CPAD       = 0.5e-12;   // board pad on each side
    localparam real PATH_EXTRA = 20.0e-15;  // unequal paths: more Cp on path A
    localparam real PATH_WRONG = 60.0e-15;  // delta beyond 2 % of tA
    localparam int  CODE_TOL   = 16;        // |CODE - 2048 N| within 1 % FS
    localparam int  OVR_CODE   = 1024;      // OVR beyond this |CODE|
    localparam real T0_LIMIT   = 0.4;       // T0 / tA
    localparam real WINDOW_LOW = 1.75;      // (t1 + t2 - T0) / (tA - t0a)
    localparam real WINDOW_HIGH = 3.25;
    localparam real T0_STEP    = 0.002;     // T0 / tA either side of the limit

    localparam int US = 100;                // clock cycles in 1 us

    // SWITCH SEQUENCE
    localparam logic [9:0] RX = 10'b1 << 9, RA = 10'b1 << 8, RB = 10'b1 << 7, RC = 10'b1 << 6,
                           PA = 10'b1 << 5, PB = 10'b1 << 4, SA = 10'b1 << 3, SB = 10'b1 << 2,
                           CA = 10'b1 << 1, CB = 10'b1 << 0;
    localparam logic [9:0] ALL_RESET = RX | RA | RB | RC | SA | SB;

    // The switches of a ramp, and of its reset (pre), where last marks the reset's last clock.
    // Cal 1 closes both calibration switches, so NA, NC and NB ramp together; cal 2 holds the
    // idle path reset and leaves RC open, so Cc rests at Vr; a conversion rests the idle path on Cc (held at Vr) through its
    // calibration switch, with its reset and sensor switch open. A calibration reset opens the
    // sensor switches one clock before the ramp.
    function automatic logic [9:0] sequence_sw(input int phase, input logic b, input logic pre,
                                               input logic last);
        logic [9:0] ramp, reset, sensors;
        sensors = last ? 10'b0 : SA | SB;
        if (phase == u_ctrl.P_CAL1) begin
            ramp  = (b ? PB : PA) | CA | CB;
            reset = RX | RA | RB | RC | sensors;
        end else if (phase == u_ctrl.P_CAL2) begin
            ramp  = b ? PB | RA : PA | RB;
            reset = RX | (b ? RB : RA) | sensors;
        end else begin
            ramp  = b ? PB | SB | CA : PA | SA | CB;
            reset = RX | (b ? RB : RA);
        end
        return pre ? ramp | reset : ramp;
    endfunction

    // DEVICE AND MODEL
    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    real        avdd = 1.2, avss = 0.0, iref = 1.0e-6, vr = 0.4;
    real        pada, padb;
    real        x_now;
    wire        cmp;
    wire [9:0]  sw;
    wire        en_a, valid, cal_done, err, ovr;
    wire [11:0] code, code_raw;
    wire [15:0] code_fine;

    always #5 clk = ~clk;

    fincat_afe u_afe (
        .AVDD(avdd), .AVSS(avss), .IREF(iref), .VR(vr), .PADA(pada), .PADB(padb), .SW(sw),
        .EN_A(en_a), .CMP(cmp)
    );

    fincat_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw), .en_a(en_a), .code(code),
        .code_raw(code_raw), .valid(valid), .cal_done(cal_done), .err(err), .ovr(ovr),
        .ver(1'b0), .clk_s(1'b0), .ph(1'b0), .code_fine(code_fine), .ver_en(), .stop(),
        .kstart(), .trim(), .clkv()
    );

    // model values that cases move, as the model starts
    real cp_a_cal1, cp_a_cal2, cp_a_conv, cp_b_cal2;

    task automatic model_defaults();
        u_afe.cp_a_cal1 = cp_a_cal1;
        u_afe.cp_a_cal2 = cp_a_cal2;
        u_afe.cp_a_conv = cp_a_conv;
        u_afe.cp_b_cal2 = cp_b_cal2;
        u_afe.bridged   = 1'b0;
    endtask

    task automatic path_a_extra(input real extra);
        u_afe.cp_a_cal1 = cp_a_cal1 + extra;
        u_afe.cp_a_cal2 = cp_a_cal2 + extra;
        u_afe.cp_a_conv = cp_a_conv + extra;
    endtask

    `include "fincat_bench_checks.svh"

    // the controller's sequence, for choosing the moment of a fault; the warm-up ramp before
    // cal 1 has cal 1 A's phase and path, and warm tells it apart
    function automatic logic at_ramp(input int phase, input logic b, input logic pair,
                                     input logic warm);
        return u_ctrl.state == u_ctrl.S_RAMP && u_ctrl.phase == phase && u_ctrl.path_b == b &&
               (phase != u_ctrl.P_CAL1 || u_ctrl.pair == pair) && u_ctrl.warm == warm;
    endfunction

    function automatic logic at_reset(input int phase, input logic b, input logic pair,
                                      input logic warm, input int t);
        return u_ctrl.state == u_ctrl.S_PRE && u_ctrl.phase == phase && u_ctrl.path_b == b &&
               (phase != u_ctrl.P_CAL1 || u_ctrl.pair == pair) && u_ctrl.warm == warm &&
               u_ctrl.count == t;
    endfunction

    function automatic logic in_reset(input int t);
        return u_ctrl.state == u_ctrl.S_PRE && u_ctrl.count == t;
    endfunction

    // MONITORS
    // ERR falls only while CAL_DONE is high; OVR always belongs to CODE; EN low holds every
    // node reset; VALID never comes with ERR or without CAL_DONE; every reset and ramp has the
    // switches of the sequence; every stored crossing matches CMP's edge.

    // Each stored crossing against the model's CMP edge: the first half-period sample at or
    // after the edge, counted from the ramp's first clock, plus the synchronisers' two. A
    // clock gate opened one cycle early or late moves it by two.
    localparam real PERIOD_NS = 10.0;
    realtime ramp_t = 0.0, cmp_t = 0.0;
    int      want_count = -1;       // the crossing that this edge stores
    logic    want_b = 1'b0;
    always @(posedge cmp) cmp_t = $realtime;
    always @(posedge clk) begin
        if (u_ctrl.ramp_start) ramp_t = $realtime;
        want_count = -1;
        if (u_ctrl.stored && !u_ctrl.timeout && cmp_t > ramp_t) begin
            want_count = $rtoi($ceil(2.0 * (cmp_t - ramp_t) / PERIOD_NS)) + 2;
            want_b = u_ctrl.path_b;
        end
    end

    logic err_seen = 1'b0;
    int   en_low = 0;        // cycles since EN fell
    real  window = 0.0;      // (t1 + t2 - T0) / (tA - t0a) of the last conversion divided
    always @(negedge clk) begin
        if (u_ctrl.dstate == u_ctrl.D_LOAD)
            window = (real'(u_ctrl.t1) + u_ctrl.t2 - u_ctrl.t0) / (u_ctrl.ramp2 / 2.0);
        if (rst_n) begin
            if (err_seen && !err) check_monitor(0, cal_done, "err fell with cal_done low");
            check_monitor(1, ovr == (magnitude($signed(code)) > OVR_CODE),
                          "ovr does not match code");
            if (valid) check_monitor(2, !err && cal_done, "valid with err or without cal_done");
            en_low = en ? 0 : en_low + 1;
            if (en_low > 3)
                check_monitor(3, sw == ALL_RESET && !en_a && !cal_done && !valid,
                              "not held reset while EN is low");
            if (u_ctrl.state == u_ctrl.S_PRE || u_ctrl.state == u_ctrl.S_RAMP)
                check_monitor(4, sw == sequence_sw(u_ctrl.phase, u_ctrl.path_b,
                                                   u_ctrl.state == u_ctrl.S_PRE,
                                                   u_ctrl.count == u_ctrl.RESET_CYCLES - 1),
                              $sformatf("switches %b in the %s of %s %s", sw,
                                        u_ctrl.state == u_ctrl.S_PRE ? "reset" : "ramp",
                                        u_ctrl.phase == u_ctrl.P_CAL1 ? "cal 1" :
                                        u_ctrl.phase == u_ctrl.P_CAL2 ? "cal 2" : "conversion",
                                        u_ctrl.path_b ? "B" : "A"));
            else
                check_monitor(4, sw == ALL_RESET, $sformatf("switches %b before the sequence", sw));
            if (at_reset(u_ctrl.P_CAL1, 1'b0, 1'b0, 1'b1, 0)) cal_starts++;
            if (want_count >= 0)
                check_monitor(5, (want_b ? u_ctrl.t2 : u_ctrl.t1) == want_count,
                              $sformatf("stored %s crossing %0d, CMP rose at %0d half periods",
                                        want_b ? "B" : "A", want_b ? u_ctrl.t2 : u_ctrl.t1,
                                        want_count));
        end
        err_seen = err;
    end

    // BENCH STEPS
    // EN low for 5 us with the model's defaults back and the comparator free.
    task automatic disable_all();
        en = 1'b0;
        release cmp;
        model_defaults();
        cycles(5 * US);
    endtask

    localparam int FIRST_CODE = 300 * US;   // enable to the first code, with margin
    localparam int NEXT_CODE  = 80 * US;
    localparam int TIMEOUT    = 165 * US;   // a ramp's time-out

    task automatic enable_and_convert(input real x);
        set_x(x);
        en = 1'b1;
        expect_code(FIRST_CODE);
    endtask

    // CMP held at a value from a reset onwards
    task automatic stuck(input logic value);
        if (value) force cmp = 1'b1;
        else       force cmp = 1'b0;
    endtask

    // Frees CMP in a reset, where the model's comparator is low.
    task automatic free_cmp();
        logic ok;
        `UNTIL(in_reset(20), 2 * TIMEOUT, ok)
        release cmp;
    endtask

    // After the fault is gone: CAL_DONE rises while ERR is still high, and the first good
    // code clears ERR (the monitor sees to the order).
    task automatic expect_recovery();
        logic ok;
        `UNTIL(cal_done, 2 * FIRST_CODE, ok)
        check(ok, "no calibration after the fault");
        check(err, "err cleared before a good conversion");
        expect_code(NEXT_CODE);
    endtask

    // A conversion fault: ERR, no code, calibration kept.
    task automatic expect_no_code(input int limit);
        logic got;
        wait_valid(limit, got);
        check(!got, "a code from a bad conversion");
        check(err, "err low after a bad conversion");
        check(cal_done, "calibration lost by a bad conversion");
    endtask

    // CASES
    // Each abort: the sequence stopped at a moment, EN low, then a good calibration and code.
    task automatic abort_case(input string name, input int phase, input logic b, input logic pair,
                              input logic warm);
        logic ok;
        begin_case({"abort in ", name});
        disable_all();
        set_x(0.25);
        en = 1'b1;
        `UNTIL(at_ramp(phase, b, pair, warm), FIRST_CODE, ok)
        check(ok, "phase not reached");
        cycles(phase == u_ctrl.P_CAL2 ? 20 : 2 * US);
        disable_all();
        enable_and_convert(0.25);
        end_case();
    endtask

    // A restart lands in the reset before the warm-up ramp, once.
    task automatic cal_start_case(input string name, input int phase, input logic b,
                                  input logic pair, input logic warm);
        logic ok;
        int   first;
        begin_case({"cmp high at start of ", name});
        disable_all();
        set_x(-0.25);
        en = 1'b1;
        `UNTIL(at_reset(phase, b, pair, warm, 50), FIRST_CODE, ok)
        check(ok && !err, "phase not reached, or err already high");
        first = cal_starts;
        stuck(1'b1);
        cycles(60);
        check(err, "err low");
        check(!cal_done, "cal_done high");
        check(u_ctrl.state == u_ctrl.S_PRE && u_ctrl.phase == u_ctrl.P_CAL1 && !u_ctrl.path_b &&
              !u_ctrl.pair && u_ctrl.warm && cal_starts == first + 1, "calibration not restarted");
        release cmp;
        expect_recovery();
        end_case();
    endtask

    task automatic sensor_case(input string name, input real a, input real b, input logic bridge);
        logic ok;
        real  ratio;
        begin_case(name);
        disable_all();
        enable_and_convert(0.0);
        pada = a;
        padb = b;
        u_afe.bridged = bridge;
        window = 0.0;
        expect_no_code(2 * TIMEOUT + 2 * NEXT_CODE);
        ratio = window;
        check(ratio < WINDOW_LOW || ratio > WINDOW_HIGH, "window ratio inside");
        `UNTIL(in_reset(20), 2 * TIMEOUT, ok)
        set_x(0.0);
        u_afe.bridged = 1'b0;
        expect_code(2 * NEXT_CODE);
        case_info = $sformatf("no code (window ratio %.2f), then %s", ratio, case_info);
        end_case();
    endtask

    // One calibration with cal 2's Cp at cp; ratio = T0 / tA from the stored counts.
    task automatic calibrate_with(input real cp, output real ratio, output logic passed);
        logic ok;
        disable_all();
        u_afe.cp_a_cal2 = cp;
        u_afe.cp_b_cal2 = cp;
        set_x(0.0);
        en = 1'b1;
        `UNTIL(at_reset(u_ctrl.P_CONV, 1'b0, 1'b0, 1'b0, 1) && !cal_done, FIRST_CODE, ok)
        ratio = ok ? real'(u_ctrl.t0) / (u_ctrl.ramp2 / 2.0) : 0.0;
        `UNTIL(cal_done || u_ctrl.phase == u_ctrl.P_CAL1, 10, passed)
        passed = passed && cal_done;
    endtask

    // cal 2's Cp that puts T0 / tA at target, by the secant method on whole calibrations
    task automatic search_cp(input real target, output real cp);
        real  cp_low, cp_high, r_low, r_high, r;
        logic passed;
        cp_low  = 0.3e-12;
        cp_high = 0.5e-12;
        calibrate_with(cp_low, r_low, passed);
        calibrate_with(cp_high, r_high, passed);
        cp = cp_high;
        for (int i = 0; i < 6 && r_high != r_low; i++) begin
            cp = cp_high + (target - r_high) * (cp_high - cp_low) / (r_high - r_low);
            calibrate_with(cp, r, passed);
            if (r - target < T0_STEP / 4.0 && target - r < T0_STEP / 4.0) break;
            cp_low  = cp_high;
            r_low   = r_high;
            cp_high = cp;
            r_high  = r;
        end
    endtask

    initial begin
        real  cp_under, cp_over, ratio, ta, xs [$];
        logic ok, passed;
        int   first, delta2;
        logic [11:0] held_code;

        cp_a_cal1 = u_afe.cp_a_cal1;
        cp_a_cal2 = u_afe.cp_a_cal2;
        cp_a_conv = u_afe.cp_a_conv;
        cp_b_cal2 = u_afe.cp_b_cal2;
        set_x(0.0);
        cycles(10);
        rst_n = 1'b1;
        cycles(10);

        // calibration and conversions, the sensor stepped at each VALID: path A is held reset
        // then, and PADB is open until path B's own reset
        begin_case("calibrate");
        set_x(-0.7);
        en = 1'b1;
        `UNTIL(cal_done, FIRST_CODE, ok)
        check(ok && !err, "no calibration");
        check(u_ctrl.delta2 >= -2 && u_ctrl.delta2 <= 2, "delta with equal paths");
        ta = u_ctrl.ramp2 / 2.0 + u_ctrl.t1;   // ramp2 holds 2 (tA - t0a), t1 still t0a
        case_info = $sformatf("tA=%0.1f delta2=%0d T0=%0d T0/tA=%.3f", ta, u_ctrl.delta2,
                              u_ctrl.t0, u_ctrl.t0 / ta);
        end_case();

        xs = '{-0.7, -0.5, -0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375, 0.5, 0.6, 0.65, 0.7,
               0.25};
        foreach (xs[i]) begin
            begin_case($sformatf("convert x=%+.3f", xs[i]));
            expect_code(i == 0 ? FIRST_CODE : NEXT_CODE);
            if (i + 1 < xs.size()) set_x(xs[i + 1]);
            if (xs[i] == 0.7) begin
                end_case();
                begin_case("ovr held to the next code");
                cycles(30 * US);
                check(ovr, "ovr fell before the next code");
                case_info = $sformatf("code=%0d ovr=%0b", $signed(code), ovr);
            end
            end_case();
        end

        // 20 fF more on path A: delta about 200 ns, and only the calibrated code holds
        begin_case("unequal paths calibrate");
        disable_all();
        path_a_extra(PATH_EXTRA);
        set_x(-0.5);
        en = 1'b1;
        `UNTIL(cal_done, FIRST_CODE, ok)
        delta2 = u_ctrl.delta2;
        check(ok && !err, "no calibration");
        check(delta2 >= 60 && delta2 <= 100, $sformatf("delta2 %0d half periods", delta2));
        case_info = $sformatf("delta=%0.1f ns", delta2 * 2.5);
        end_case();
        xs = '{-0.5, 0.0, 0.5};
        foreach (xs[i]) begin
            begin_case($sformatf("unequal paths x=%+.3f", xs[i]));
            expect_code(NEXT_CODE);
            if (i + 1 < xs.size()) set_x(xs[i + 1]);
            end_case();
        end

        // aborts
        begin
            begin_case("abort in settle");
            disable_all();
            en = 1'b1;
            `UNTIL(u_ctrl.state == u_ctrl.S_SETTLE, 10, ok)
            check(ok, "no settle");
            cycles(10 * US);
            disable_all();
            enable_and_convert(0.25);
            end_case();
        end
        abort_case("the warm-up ramp", u_ctrl.P_CAL1, 1'b0, 1'b0, 1'b1);
        abort_case("cal 1 A, first pair", u_ctrl.P_CAL1, 1'b0, 1'b0, 1'b0);
        abort_case("cal 1 B, first pair", u_ctrl.P_CAL1, 1'b1, 1'b0, 1'b0);
        abort_case("cal 1 A, second pair", u_ctrl.P_CAL1, 1'b0, 1'b1, 1'b0);
        abort_case("cal 1 B, second pair", u_ctrl.P_CAL1, 1'b1, 1'b1, 1'b0);
        abort_case("cal 2 A", u_ctrl.P_CAL2, 1'b0, 1'b0, 1'b0);
        abort_case("cal 2 B", u_ctrl.P_CAL2, 1'b1, 1'b0, 1'b0);
        abort_case("conversion A", u_ctrl.P_CONV, 1'b0, 1'b0, 1'b0);
        abort_case("conversion B", u_ctrl.P_CONV, 1'b1, 1'b0, 1'b0);
        begin
            begin_case("abort in divide");
            disable_all();
            set_x(0.5);
            en = 1'b1;
            `UNTIL(u_ctrl.dstate == u_ctrl.D_CAL, FIRST_CODE, ok)
            check(ok, "no division");
            held_code = code;
            cycles(5);
            en = 1'b0;
            cycles(40);
            check(code == held_code && !valid, "code given after the abort");
            disable_all();
            enable_and_convert(0.5);
            end_case();
        end
        begin
            begin_case("reset in conversion A");
            disable_all();
            set_x(-0.5);
            en = 1'b1;
            `UNTIL(at_ramp(u_ctrl.P_CONV, 1'b0, 1'b0, 1'b0), FIRST_CODE, ok)
            check(ok, "phase not reached");
            cycles(2 * US);
            rst_n = 1'b0;
            cycles(2);
            check(sw == ALL_RESET && !en_a && !cal_done && !valid && !err && code == 0 && !ovr,
                  "outputs not reset");
            rst_n = 1'b1;
            expect_code(FIRST_CODE);
            end_case();
        end

        // comparator stuck
        begin_case("cmp stuck high from enable");
        disable_all();
        set_x(0.125);
        check(!err, "err high before the fault");
        stuck(1'b1);
        en = 1'b1;
        expect_restarts(FIRST_CODE);
        free_cmp();
        expect_recovery();
        end_case();

        begin_case("cmp stuck low from enable");
        disable_all();
        set_x(0.125);
        check(!err, "err high before the fault");
        stuck(1'b0);
        en = 1'b1;
        expect_restarts(30 * US + 3 * TIMEOUT);
        free_cmp();
        expect_recovery();
        end_case();

        cal_start_case("the warm-up ramp", u_ctrl.P_CAL1, 1'b0, 1'b0, 1'b1);
        cal_start_case("cal 1 A, first pair", u_ctrl.P_CAL1, 1'b0, 1'b0, 1'b0);
        cal_start_case("cal 1 B, first pair", u_ctrl.P_CAL1, 1'b1, 1'b0, 1'b0);
        cal_start_case("cal 1 A, second pair", u_ctrl.P_CAL1, 1'b0, 1'b1, 1'b0);
        cal_start_case("cal 1 B, second pair", u_ctrl.P_CAL1, 1'b1, 1'b1, 1'b0);
        cal_start_case("cal 2 A", u_ctrl.P_CAL2, 1'b0, 1'b0, 1'b0);
        cal_start_case("cal 2 B", u_ctrl.P_CAL2, 1'b1, 1'b0, 1'b0);

        begin_case("time-out in cal 2 A");
        disable_all();
        set_x(0.375);
        en = 1'b1;
        `UNTIL(at_reset(u_ctrl.P_CAL2, 1'b0, 1'b0, 1'b0, 50), FIRST_CODE, ok)
        check(ok && !err, "phase not reached, or err already high");
        stuck(1'b0);
        first = cal_starts;
        `UNTIL(cal_starts != first, TIMEOUT + 2 * US, ok)
        check(ok, "calibration not restarted");
        check(err && !cal_done, "no error flagged");
        free_cmp();
        expect_recovery();
        end_case();

        begin_case("cmp stuck high in conversions");
        disable_all();
        enable_and_convert(-0.125);
        stuck(1'b1);
        expect_no_code(2 * NEXT_CODE);
        free_cmp();
        expect_code(2 * NEXT_CODE);
        end_case();

        begin_case("cmp stuck low in conversions");
        disable_all();
        enable_and_convert(-0.125);
        stuck(1'b0);
        expect_no_code(2 * TIMEOUT + 10 * US);
        free_cmp();
        expect_code(2 * NEXT_CODE);
        end_case();

        // sensor faults
        sensor_case("sensor A open (pad left)", CPAD, C0 + CPAD, 1'b0);
        sensor_case("side B open", C0 + CPAD, 0.0, 1'b0);
        sensor_case("both sides open", 0.0, 0.0, 1'b0);
        sensor_case("pads bridged", C0 + CPAD, C0 + CPAD, 1'b1);
        sensor_case("sensor 7 pF in all", 2.0 * C0 + CPAD, C0 + CPAD, 1'b0);

        // delta beyond its limit
        begin_case("delta beyond 2 % of tA");
        disable_all();
        path_a_extra(PATH_WRONG);
        set_x(0.0);
        check(!err, "err high before the fault");
        en = 1'b1;
        expect_restarts(FIRST_CODE + 2 * 120 * US);
        `UNTIL(in_reset(20), FIRST_CODE, ok)
        model_defaults();
        expect_recovery();
        end_case();

        // T0 either side of its limit
        begin_case("T0 search");
        search_cp(T0_LIMIT - T0_STEP, cp_under);
        search_cp(T0_LIMIT + T0_STEP, cp_over);
        case_info = $sformatf("cal 2 Cp %.1f fF and %.1f fF", cp_under * 1e15, cp_over * 1e15);
        end_case();

        begin_case("T0 just under 40 % of tA");
        calibrate_with(cp_under, ratio, passed);
        check(ratio < T0_LIMIT && ratio > T0_LIMIT - 2 * T0_STEP,
              $sformatf("T0/tA %.4f not just under", ratio));
        check(passed, "calibration refused");
        expect_code(NEXT_CODE);
        case_info = $sformatf("T0/tA=%.4f %s", ratio, case_info);
        end_case();

        begin_case("T0 just over 40 % of tA");
        check(!err, "err high before the fault");
        calibrate_with(cp_over, ratio, passed);
        check(ratio >= T0_LIMIT && ratio < T0_LIMIT + 2 * T0_STEP,
              $sformatf("T0/tA %.4f not just over", ratio));
        check(!passed && err, "calibration taken");
        expect_restarts(FIRST_CODE);
        `UNTIL(in_reset(20), FIRST_CODE, ok)
        model_defaults();
        expect_recovery();
        case_info = $sformatf("T0/tA=%.4f, restarted, then %s", ratio, case_info);
        end_case();

        // SUMMARY
        foreach (missed[i]) $display("missed: %s", missed[i]);
        $display("failures = %0d", failures);
        $finish(0);
    end
endmodule

`undef UNTIL
`default_nettype wire
