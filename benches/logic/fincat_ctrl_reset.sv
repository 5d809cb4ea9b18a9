`timescale 1ns / 1ps
`default_nettype none

module fincat_ctrl_reset;
    logic       clk, rst_n, en, cmp, ver, clk_s, ph;
    wire [9:0]  sw;
    wire        en_a, valid, cal_done, err, ovr, ver_en, stop, kstart, clkv;
    wire [11:0] code, code_raw;
    wire [15:0] code_fine;
    wire [3:0]  trim;

    fincat_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw), .en_a(en_a), .code(code),
        .code_raw(code_raw), .valid(valid), .cal_done(cal_done), .err(err), .ovr(ovr),
        .ver(ver), .clk_s(clk_s), .ph(ph), .code_fine(code_fine), .ver_en(ver_en), .stop(stop),
        .kstart(kstart), .trim(trim), .clkv(clkv)
    );

    wire [63:0] outputs = {sw, en_a, code, code_raw, valid, cal_done, err, ovr, code_fine, ver_en,
                           stop, kstart, trim, clkv};
    logic [63:0] unknown = '0;   // output bits seen x or z from reset on
    logic        sampling = 1'b0;
    logic        clock_on = 1'b0;

    always #5 if (clock_on) clk = ~clk;

    always @(clk or outputs)
        if (sampling)
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

    // CMP rises a fixed time after each ramp starts: cal 1 2 us, cal 2 0.1 us, conversion 2.4 us,
    // enough for whole calibrations and codes inside the window. A conversion ramp has its
    // sensor switch closed (SA or SB), a cal 1 ramp both calibration switches (CA and CB).
    function automatic int ramp_ns(input logic [9:0] pattern);
        if (pattern[3] || pattern[2]) return 2400;
        if (pattern[1] && pattern[0]) return 2000;
        return 100;
    endfunction

    initial forever begin
        @(negedge sw[9]);
        fork
            #(ramp_ns(sw)) cmp = 1'b1;
            @(posedge sw[9]);
        join_any
        disable fork;
        if (cmp) begin
            @(posedge sw[9]);
            cmp = 1'b0;
        end
    end

    // Reset held with every input unknown, then released with known inputs, twice: from power
    // up and again while converting.
    task automatic reset_with_unknowns();
        sampling = 1'b0;
        clock_on = 1'b0;
        rst_n = 1'b0;
        clk = 1'bx;
        en = 1'bx;
        cmp = 1'bx;
        ver = 1'bx;
        clk_s = 1'bx;
        ph = 1'bx;
        #1;
        sampling = 1'b1;
        #200;
        clk = 1'b0;
        en = 1'b0;
        cmp = 1'b0;
        ver = 1'b0;
        clk_s = 1'b0;
        ph = 1'b0;
        clock_on = 1'b1;
        #100;
        rst_n = 1'b1;
    endtask

    int unknowns = 0;
    int codes = 0;
    always @(posedge clk) if (valid) codes++;

    initial begin
        reset_with_unknowns();
        #2000 en = 1'b1;
        #100000;
        reset_with_unknowns();
        #2000 en = 1'b1;
        #60000 en = 1'b0;
        #5000;

        for (int i = 0; i < $bits(unknown); i++) unknowns += unknown[i];
        $display("reset test: %0d codes given, unknown output bits %b", codes, unknown);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end
endmodule

`default_nettype wire
