// fincat_power_bench: the controller around the front-end model through calibration and three conversions.
`timescale 1ns / 1ps
`default_nettype none

module fincat_power_bench;
    // BENCH SENSOR AND SEQUENCE
    localparam real C0          = 2.0e-12;   // Ca, Cb = C0 (1 +- x)
    localparam real CPAD        = 0.5e-12;   // board pad on each side
    localparam int  US          = 100;       // clock cycles in 1 us
    localparam int  FIRST_CODE  = 300 * US;  // enable to the first code, with margin
    localparam int  NEXT_CODE   = 80 * US;
    localparam int  CODES       = 3;
    localparam int  RAMP_DELAY  = 1 * US;    // ramp window: from 1 us into conversion A's ramp
    localparam int  RAMP_CYCLES = 5 * US;
    localparam logic [9:0] CONV_A_RAMP = 10'b00_0010_1001;  // PA SA CB

    function automatic real x_of(input int k);
        case (k)
            0:       return 0.25;
            1:       return -0.5;
            default: return 0.0;
        endcase
    endfunction

    // DEVICE AND MODEL
    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    real        avdd = 1.2, avss = 0.0, iref = 1.0e-6, vr = 0.4;
    real        pada, padb;
    wire        afe_cmp;
    logic       cmp = 1'b0;
    logic [9:0] afe_sw = '0;
    logic       afe_en_a = 1'b0;
    wire [9:0]  sw;
    wire        en_a, valid, cal_done, err, ovr, ver_en, stop, kstart, clkv;
    wire [11:0] code, code_raw;
    wire [15:0] code_fine;
    wire [3:0]  trim;
    logic       ver = 1'b0, clk_s = 1'b0, ph = 1'b0;   // today's mode: the vernier idle

    always #5 clk = ~clk;

    fincat_afe u_afe (
        .AVDD(avdd), .AVSS(avss), .IREF(iref), .VR(vr), .PADA(pada), .PADB(padb), .SW(afe_sw),
        .EN_A(afe_en_a), .CMP(afe_cmp)
    );

    fincat_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw), .en_a(en_a), .code(code),
        .code_raw(code_raw), .valid(valid), .cal_done(cal_done), .err(err), .ovr(ovr),
        .ver(ver), .clk_s(clk_s), .ph(ph), .code_fine(code_fine), .ver_en(ver_en), .stop(stop),
        .kstart(kstart), .trim(trim), .clkv(clkv)
    );

    // RETIMING
    // The model takes SW and EN_A 6 ns after each rising edge, and CMP reaches the controller
    // in the middle of each half period. The RTL and the netlist then see the same crossings
    // at the same edges; a crossing within a clock-to-output delay of an edge would otherwise
    // be counted one half period apart and the codes could not be compared.
    always @(posedge clk) begin
        #6;
        afe_sw   = sw;
        afe_en_a = en_a;
    end

    always @(clk) begin
        #2.5;
        cmp = afe_cmp;
    end

    int cycle = 0;
    always @(posedge clk) cycle++;

    task automatic set_x(input real x);
        pada = C0 * (1.0 + x) + CPAD;
        padb = C0 * (1.0 - x) + CPAD;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // CHECKS
    int          failures = 0;
    int          checked  = 0;
    int          expected = 0;
    logic [11:0] want_code [CODES], want_raw [CODES];
    logic        want_err [CODES], want_ovr [CODES], want_cal_done [CODES];
    int          want_cycle [CODES];

    task automatic fail(input string what);
        failures++;
        $display("fincat_power: MISS %s", what);
    endtask

    // Codes of an earlier run, one line a code: k, code, raw, err, ovr, cal_done, cycle.
    task automatic read_expected(input string path);
        int file, k, got_code, got_raw, got_err, got_ovr, got_cal_done, got_cycle, fields;
        file = $fopen(path, "r");
        if (file == 0) begin
            fail({"can't read ", path});
            return;
        end
        while (!$feof(file) && expected < CODES) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d\n", k, got_code, got_raw, got_err,
                             got_ovr, got_cal_done, got_cycle);
            if (fields != 7 || k != expected) begin
                fail($sformatf("line %0d of %s is garbled", expected + 1, path));
                break;
            end
            want_code[k]     = got_code[11:0];
            want_raw[k]      = got_raw[11:0];
            want_err[k]      = got_err[0];
            want_ovr[k]      = got_ovr[0];
            want_cal_done[k] = got_cal_done[0];
            want_cycle[k]    = got_cycle;
            expected++;
        end
        $fclose(file);
        if (expected != CODES) fail($sformatf("%s holds %0d codes, not %0d", path, expected, CODES));
    endtask

    task automatic check_code(input int k);
        if (k >= expected) return;
        checked++;
        if (code !== want_code[k] || code_raw !== want_raw[k] || err !== want_err[k] ||
            ovr !== want_ovr[k] || cal_done !== want_cal_done[k] || cycle != want_cycle[k])
            fail($sformatf("code %0d: code %0d raw %0d err %b ovr %b cal_done %b at cycle %0d, the reference has %0d %0d %b %b %b at %0d",
                           k, $signed(code), $signed(code_raw), err, ovr, cal_done, cycle,
                           $signed(want_code[k]), $signed(want_raw[k]), want_err[k], want_ovr[k],
                           want_cal_done[k], want_cycle[k]));
    endtask

    task automatic wait_valid(input int limit, output logic got);
        got = 1'b0;
        for (int n = 0; n < limit; n++) begin
            @(negedge clk);
            if (valid === 1'b1) begin got = 1'b1; break; end
        end
    endtask

    // ACTIVITY WINDOW
    // Windows open and close 2.5 ns before a rising edge, in the quiet half of the low phase,
    // and hold whole clock periods. Icarus stamps the end time when the run finishes.
    string window = "";
    string vcd    = "";
    real   window_start;

    task automatic open_window();
        window_start = $realtime;
        $dumpfile(vcd);
        $dumpvars(2, u_ctrl);
    endtask

    task automatic close_window();
        $display("fincat_power: window %s start_ns=%.3f end_ns=%.3f cycles=%0d", window,
                 window_start, $realtime, $rtoi(($realtime - window_start) / 10.0 + 0.5));
    endtask

    task automatic finish();
        $display("fincat_power: codes checked = %0d", checked);
        $display("fincat_power: failures = %0d", failures);
        $finish(0);
    endtask

    // SEQUENCE
    initial begin
        string sdf, expect_path, record_path;
        int    record;
        logic  got;

        if ($value$plusargs("sdf=%s", sdf)) begin
            $sdf_annotate(sdf, u_ctrl);
            $display("fincat_power: sdf %s", sdf);
        end
        if ($value$plusargs("expect=%s", expect_path)) read_expected(expect_path);
        if (!$value$plusargs("record=%s", record_path)) record_path = "";
        void'($value$plusargs("window=%s", window));
        void'($value$plusargs("vcd=%s", vcd));
        if (window != "" && window != "conversion" && window != "ramp") begin
            fail({"no window named ", window});
            finish();
        end
        if (window != "" && vcd == "") begin
            fail("a window needs +vcd=FILE");
            finish();
        end
        record = record_path == "" ? 0 : $fopen(record_path, "w");
        if (record_path != "" && record == 0) begin
            fail({"can't write ", record_path});
            finish();
        end

        set_x(x_of(0));
        cycles(10);
        rst_n = 1'b1;
        cycles(10);
        en = 1'b1;

        for (int k = 0; k < CODES; k++) begin
            wait_valid(k == 0 ? FIRST_CODE : NEXT_CODE, got);
            if (!got) begin
                fail($sformatf("no code %0d", k));
                finish();
            end
            $display("fincat_power: code k=%0d t_ns=%.3f cycle=%0d code=%0d raw=%0d err=%b ovr=%b cal_done=%b",
                     k, $realtime, cycle, $signed(code), $signed(code_raw), err, ovr, cal_done);
            if (record != 0)
                $fdisplay(record, "%0d %0d %0d %0d %0d %0d %0d", k, code, code_raw, err, ovr,
                          cal_done, cycle);
            check_code(k);
            if (k + 1 < CODES) set_x(x_of(k + 1));

            // conversion window: VALID of the second code to VALID of the third
            if (window == "conversion" && k == 1) begin
                #2.5;
                open_window();
            end
            if (window == "conversion" && k == 2) begin
                #2.5;
                close_window();
            end

            // ramp window: inside the A ramp of the third conversion, which must hold throughout
            if (window == "ramp" && k == 1) begin
                for (int n = 0; n < NEXT_CODE && sw !== CONV_A_RAMP; n++) @(negedge clk);
                if (sw !== CONV_A_RAMP) begin
                    fail("no ramp of conversion A after the second code");
                    finish();
                end
                cycles(RAMP_DELAY);
                #2.5;
                open_window();
                repeat (RAMP_CYCLES) begin
                    @(negedge clk);
                    if (sw !== CONV_A_RAMP) fail($sformatf("switches %b inside the ramp window", sw));
                end
                #2.5;
                close_window();
                finish();
            end
        end
        if (record != 0) $fclose(record);
        finish();
    end
endmodule

`default_nettype wire
