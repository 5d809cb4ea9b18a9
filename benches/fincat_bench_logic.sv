// Bench logic of the whole-circuit decks: the controller and the bench sequencer, for d_cosim.
`timescale 1ns / 1ps
`default_nettype none

module fincat_bench_logic #(
    parameter bit ABORT = 1'b1,  // the first enable is dropped in its first conversion
    parameter int FIRST = 0,     // the schedule's first entry (5: one conversion at x = +0.25)
    parameter int SCHEDULE = 0,  // 0: the sweep's six codes, 1: the VR load deck's four
    parameter bit VER = 1'b0     // vernier mode
) (
    input  wire [5:0]  din,   // clk rst_n en cmp clk_s ph
    output wire [26:0] dout   // sw[9:0] en_a en_cmd n_a[2:0] n_b[2:0] valid ver_en stop kstart trim[3:0] clkv
);
    wire clk = din[5], rst_n = din[4], en = din[3], cmp = din[2], clk_s = din[1], ph = din[0];
    wire [9:0]  sw;
    wire        en_a, valid, cal_done, err, ovr, ver_en, stop, kstart, clkv;
    wire [11:0] code, code_raw;
    wire [15:0] code_fine;
    wire [3:0]  trim;

    fincat_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw), .en_a(en_a), .code(code),
        .code_raw(code_raw), .valid(valid), .cal_done(cal_done), .err(err), .ovr(ovr),
        .ver(VER), .clk_s(clk_s), .ph(ph), .code_fine(code_fine), .ver_en(ver_en), .stop(stop),
        .kstart(kstart), .trim(trim), .clkv(clkv)
    );

    // ---- bench sequencer ----
    // Enable at 1 us; drop it 5 us into the first conversion's A ramp (an abort, DR-2) and
    // enable again 10 us later; then one conversion at each x of the schedule. x moves at each
    // VALID, and each side of the sensor takes it while its own path is held in reset (DR-7).
    // x = xq / 4. The sweep: +0.5, +0.5, -0.5, -0.25, 0, +0.25. The VR load deck: 0 (the first
    // conversion after calibration), -0.5, +0.5, 0.
    localparam int N_CODES = SCHEDULE == 1 ? 4 : 6;
    function automatic logic signed [2:0] XQ(input logic [31:0] i);
        if (SCHEDULE == 1)
            case (i)
                1:       return -3'sd2;
                2:       return 3'sd2;
                default: return 3'sd0;
            endcase
        case (i)
            0, 1:    return 3'sd2;
            2:       return -3'sd2;
            3:       return -3'sd1;
            4:       return 3'sd0;
            default: return 3'sd1;
        endcase
    endfunction

    // Bench time counts the clock's rising edges from the start (10 ns each at 100 MHz); the
    // bench logic has no delays of its own, so it runs event by event in any simulator.
    localparam int PERIOD_NS = 10;
    localparam int ENABLE_AT = 100;       // 1 us
    localparam int ABORT_AFTER = 500;     // 5 us into the first conversion's A ramp
    localparam int OFF_FOR = 1000;        // 10 us with EN low

    reg [31:0] cyc = '0;
    reg        en_cmd = 1'b0;
    reg [1:0]  stage = 2'd0;        // 0: before enable, 1: first enable, 2: off, 3: second
    reg [31:0] mark = '0;
    reg [31:0] k = FIRST;           // the schedule's entry of the next code
    reg signed [2:0] xq = XQ(FIRST);
    reg        sw_rx_q = 1'b1;
    reg        residue_next = 1'b0, residue_b = 1'b0, residue_ok = 1'b0;

    wire [31:0] t_ns = cyc * PERIOD_NS;

    always @(posedge clk) begin
        cyc <= cyc + 1;
        sw_rx_q <= sw[9];
        case (stage)
            2'd0: if (cyc == ENABLE_AT) begin
                en_cmd <= 1'b1; stage <= ABORT ? 2'd1 : 2'd3;
                $display("fincat_bench: enable t_ns=%0d", t_ns);
            end
            2'd1: begin
                // the first conversion's A ramp: calibration done, path A and sensor A
                // selected, its reset just released
                if (mark == 0 && cal_done && sw[5] && sw[3] && sw_rx_q && !sw[9]) mark <= cyc;
                if (mark != 0 && cyc == mark + ABORT_AFTER) begin
                    en_cmd <= 1'b0; stage <= 2'd2; mark <= cyc;
                    $display("fincat_bench: abort t_ns=%0d", t_ns);
                end
            end
            2'd2: if (cyc == mark + OFF_FOR) begin
                en_cmd <= 1'b1; stage <= 2'd3;
                $display("fincat_bench: enable t_ns=%0d", t_ns);
            end
            default: if (valid && k < N_CODES) begin
                if (VER)
                    $display("fincat_bench: code k=%0d t_ns=%0d xq=%0d code=%0d raw=%0d fine=%0d err=%0b cal_done=%0b",
                             k, t_ns, xq, $signed(code), $signed(code_raw), $signed(code_fine), err,
                             cal_done);
                else
                    $display("fincat_bench: code k=%0d t_ns=%0d xq=%0d code=%0d raw=%0d err=%0b cal_done=%0b",
                             k, t_ns, xq, $signed(code), $signed(code_raw), err, cal_done);
                k <= k + 1;
                if (k + 1 < N_CODES) xq <= XQ(k + 1);
                else begin
                    en_cmd <= 1'b0;
                    $display("fincat_bench: done t_ns=%0d", t_ns);
                end
            end
        endcase
        // each crossing as the controller stores it, in half periods (cal 1, cal 2, conversion);
        // the warm-up ramp's is not stored
        if (u_ctrl.state == u_ctrl.S_RAMP && (u_ctrl.cmp_seen || u_ctrl.timeout) && !u_ctrl.warm)
            $display("fincat_bench: ramp t_ns=%0d phase=%0d path=%s hp=%0d timeout=%0b",
                     t_ns, u_ctrl.phase, u_ctrl.path_b ? "B" : "A", u_ctrl.t_cross, u_ctrl.timeout);
        // vernier mode: each crossing in vernier units once its residue is in, with K, and
        // the trim and K that cal 0 took
        residue_next <= VER && u_ctrl.v_write;
        residue_b    <= !u_ctrl.path_b;
        residue_ok   <= u_ctrl.v_ready;
        if (residue_next)
            $display("fincat_bench: residue t_ns=%0d path=%s vt=%0d k=%0d ok=%0b", t_ns,
                     residue_b ? "B" : "A", residue_b ? u_ctrl.t2 : u_ctrl.t1, u_ctrl.k, residue_ok);
        if (VER && u_ctrl.k_found)
            $display("fincat_bench: cal0 t_ns=%0d trim=%0d k=%0d", t_ns, u_ctrl.trim, u_ctrl.v_count);
    end

    // The sensor's capacitances in 0.5 pF steps above 1 pF: Ca = 2 pF (1 + x), Cb = 2 pF (1 - x).
    // A side is stepped only while RA and SA (RB and SB) hold it at 0 V, so no charge moves.
    reg [2:0] n_a = 3'(XQ(FIRST) + 3'sd2);
    reg [2:0] n_b = 3'(3'sd2 - XQ(FIRST));
    always @(posedge clk) begin
        if (sw[8] && sw[3]) n_a <= 3'(xq + 3'sd2);
        if (sw[7] && sw[2]) n_b <= 3'(3'sd2 - xq);
    end
    assign dout = {sw, en_a, en_cmd, n_a, n_b, valid, ver_en, stop, kstart, trim, clkv};
endmodule

`default_nettype wire
