// Model bench: the controller around the real-number core, one calibration and a sweep of x.
`timescale 1ns / 1ps
`default_nettype none

module fincat_model_tb;
    real vdd = 1.2, vr = 0.4;
    int  points = 129;            // the fine sweep from x = -0.5 to +0.5

    // ---- clock, reset, enable ----
    reg clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    always #5 clk = ~clk;

    wire        cmp, en_a, valid, cal_done, err, ovr;
    wire [9:0]  sw;
    wire [11:0] code, code_raw;

    // ---- bench sensor ----
    // Each side takes x only while RA and SA (RB and SB) hold it at 0 V, as in the transistor run.
    localparam real C0 = 2e-12;
    localparam real CPAD = 0.5e-12;
    real x = 0.25;
    real pad_a = C0 * 1.25 + CPAD, pad_b = C0 * 0.75 + CPAD;
    always @(posedge clk) begin
        if (sw[8] && sw[3]) pad_a <= C0 * (1.0 + x) + CPAD;
        if (sw[7] && sw[2]) pad_b <= C0 * (1.0 - x) + CPAD;
    end

    fincat_afe u_afe (
        .AVDD(vdd), .AVSS(0.0), .IREF(1e-6), .VR(vr), .PADA(pad_a), .PADB(pad_b),
        .SW(sw), .EN_A(en_a), .CMP(cmp)
    );

    fincat_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw), .en_a(en_a), .code(code),
        .code_raw(code_raw), .valid(valid), .cal_done(cal_done), .err(err), .ovr(ovr),
        .ver(1'b0), .clk_s(1'b0), .ph(1'b0), .code_fine(), .ver_en(), .stop(),
        .kstart(), .trim(), .clkv()
    );

    // ---- sequence ----
    // The first conversion is at x = +0.25, the transistor run's point; x then steps at each
    // VALID through the fine sweep.
    int k = 0;
    initial begin
        void'($value$plusargs("vdd=%g", vdd));
        void'($value$plusargs("vr=%g", vr));
        void'($value$plusargs("points=%d", points));
        if (points < 2) $fatal(1, "fincat_model: points=%0d is too few", points);
        #200 rst_n = 1'b1;
        #800 en = 1'b1;
        wait (k == points + 1);
        $display("fincat_model: done t_ns=%0d", $time);
        $finish;
    end

    // ---- one line a code, with the controller's stored counts ----
    always @(posedge clk) if (valid) begin
        $display("fincat_model: conv t_ns=%0d x=%.6f t1=%0d t2=%0d delta2=%0d t0=%0d code=%0d raw=%0d err=%0b ovr=%0b",
                 $time, x, u_ctrl.t1, u_ctrl.t2, $signed(u_ctrl.delta2), u_ctrl.t0, $signed(code),
                 $signed(code_raw), err, ovr);
        x = -0.5 + real'(k) / real'(points - 1);
        k = k + 1;
    end

    // a conversion that gives no code stops the bench
    initial begin
        #50_000_000;
        $fatal(1, "fincat_model: no end after 50 ms, %0d codes", k);
    end
endmodule

`default_nettype wire
