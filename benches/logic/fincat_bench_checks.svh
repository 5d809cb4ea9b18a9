// BENCH SENSOR
task automatic set_x(input real x);
    x_now = x;
    pada  = C0 * (1.0 + x) + CPAD;
    padb  = C0 * (1.0 - x) + CPAD;
endtask

function automatic real ideal_n(input real x);
    real ca, cb;
    ca = C0 * (1.0 + x) + CPAD;
    cb = C0 * (1.0 - x) + CPAD;
    return (ca - cb) / (ca + cb);
endfunction

// CHECKS AND CASE LINES
int          failures   = 0;   // failed checks, all cases
int          case_fails = 0;
string       case_name  = "start";
string       case_note  = "";
string       case_info  = "";
string       missed [$];
logic [5:0]  monitor_hit = '0;  // each monitor counts once a case

task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
        failures++;
        case_fails++;
        if (case_note == "") case_note = what;
    end
endtask

task automatic begin_case(input string name);
    case_name  = name;
    case_fails = 0;
    case_note  = "";
    case_info  = "";
    monitor_hit = '0;
endtask

task automatic end_case();
    if (case_fails == 0) $display("pass  %-42s %s", case_name, case_info);
    else begin
        $display("MISS  %-42s %0d failed, first: %s", case_name, case_fails, case_note);
        missed.push_back(case_name);
    end
endtask

// Each monitor counts once a case.
task automatic check_monitor(input int index, input logic ok, input string what);
    if (ok !== 1'b1 && !monitor_hit[index]) begin
        monitor_hit[index] = 1'b1;
        check(1'b0, what);
    end
endtask

// Outputs are read at the falling edge, half a period after the controller's edge.
task automatic cycles(input int n);
    repeat (n) @(negedge clk);
endtask

// round half away from zero, then the 12-bit range, or the fine code's 16 bits
function automatic int code_of(input real value);
    int q;
    q = value < 0.0 ? -$rtoi(-value + 0.5) : $rtoi(value + 0.5);
    if (q > 2047) q = 2047;
    if (q < -2048) q = -2048;
    return q;
endfunction

function automatic int fine_of(input real value);
    int q;
    q = value < 0.0 ? -$rtoi(-value + 0.5) : $rtoi(value + 0.5);
    if (q > 32767) q = 32767;
    if (q < -32768) q = -32768;
    return q;
endfunction

function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
endfunction

// CODE and CODE_RAW against the stored counts, read at VALID.
task automatic check_code();
    int  t1, t2, delta2, t0, want, want_raw, want_fine;
    real delta;
    t1     = u_ctrl.t1;
    t2     = u_ctrl.t2;
    delta2 = u_ctrl.delta2;
    t0     = u_ctrl.t0;
    delta  = delta2 / 2.0;
    want     = code_of(2048.0 * (t1 - t2 - delta) / (t1 + t2 - t0));
    want_raw = code_of(2048.0 * (t1 - t2) / real'(t1 + t2));
    want_fine = u_ctrl.ver_q ? fine_of(32768.0 * (t1 - t2 - delta) / (t1 + t2 - t0))
                             : 16 * $signed(code);
    check($signed(code) == want,
          $sformatf("code %0d, the counts give %0d", $signed(code), want));
    check($signed(code_fine) == want_fine,
          $sformatf("code_fine %0d, the counts give %0d", $signed(code_fine), want_fine));
    check($signed(code_raw) == want_raw,
          $sformatf("code_raw %0d, the counts give %0d", $signed(code_raw), want_raw));
    check(ovr == (magnitude(want) > OVR_CODE), $sformatf("ovr %0b with code %0d", ovr, want));
    check(!err && cal_done, $sformatf("err %0b cal_done %0b at valid", err, cal_done));
    check(magnitude($signed(code) - code_of(2048.0 * ideal_n(x_now))) <= CODE_TOL,
          $sformatf("code %0d, 2048 N = %.1f", $signed(code), 2048.0 * ideal_n(x_now)));
    case_info = $sformatf("code=%0d raw=%0d fine=%0d ovr=%0b t1=%0d t2=%0d delta2=%0d T0=%0d",
                          $signed(code), $signed(code_raw), $signed(code_fine), ovr, t1, t2,
                          delta2, t0);
endtask

// Waits up to limit cycles for VALID; got tells whether it came.
task automatic wait_valid(input int limit, output logic got);
    got = 1'b0;
    for (int n = 0; n < limit; n++) begin
        @(negedge clk);
        if (valid) begin got = 1'b1; break; end
    end
endtask

task automatic expect_code(input int limit);
    logic got;
    wait_valid(limit, got);
    check(got, "no valid");
    if (got) check_code();
endtask

// A failed calibration: ERR high, CAL_DONE low, no code, at least two attempts. Each bench's
// monitor counts cal_starts where its calibration starts again.
int cal_starts = 0;

task automatic expect_restarts(input int limit);
    int   first;
    logic got;
    first = cal_starts;
    wait_valid(limit, got);
    check(!got, "a code from a failed calibration");
    check(err, "err low after a failed calibration");
    check(!cal_done, "cal_done high after a failed calibration");
    check(cal_starts - first >= 2, $sformatf("%0d calibration attempts", cal_starts - first));
endtask

// Waits up to limit cycles for a condition; ok tells whether it came.
`define UNTIL(condition, limit, ok) \
    begin \
        ok = 1'b0; \
        for (int n_ = 0; n_ < (limit); n_++) begin \
            @(negedge clk); \
            if (condition) begin ok = 1'b1; break; end \
        end \
    end
