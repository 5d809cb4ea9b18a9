// Bench logic of the clock deck: two controllers on one CMP, on a buffered and an ideal clock.
`timescale 1ns / 1ps
`default_nettype none

module fincat_clock (
    input  wire [4:0]  din,   // clk_an clk_xs rst_n en cmp
    output wire [16:0] dout   // sw[9:0] en_a n_a[2:0] n_b[2:0]
);
    wire clk_an = din[4], clk_xs = din[3], rst_n = din[2], en = din[1], cmp = din[0];
    wire [9:0]  sw_an, unused_sw_xs;
    wire        en_a_an, unused_en_a_xs;
    wire [11:0] unused_code_an, unused_raw_an, unused_code_xs, unused_raw_xs;
    wire        unused_an, unused_xs;

    // The settle before cal 1 is cut to 4 us: the analog clock costs about 80 time points a
    // period, and both copies see the same ramps whether or not the current has settled.
    localparam int SETTLE = 400;

    fincat_ctrl #(.SETTLE_CYCLES(SETTLE)) u_an (
        .clk(clk_an), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw_an), .en_a(en_a_an),
        .code(unused_code_an), .code_raw(unused_raw_an), .valid(unused_an), .cal_done(),
        .err(), .ovr()
    );
    fincat_ctrl #(.SETTLE_CYCLES(SETTLE)) u_xs (
        .clk(clk_xs), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(unused_sw_xs), .en_a(unused_en_a_xs),
        .code(unused_code_xs), .code_raw(unused_raw_xs), .valid(unused_xs), .cal_done(),
        .err(), .ovr()
    );

    // ---- crossing log ----
    // Bench time counts the XSPICE clock's rising edges (10 ns each at 100 MHz).
    localparam int PERIOD_NS = 10;
    // fincat_ctrl's S_RAMP: Verilator can't follow an enum item into a parameterised instance
    localparam logic [1:0] RAMP = 2'd3;
    reg [31:0] cyc = '0;
    wire [31:0] t_ns = cyc * PERIOD_NS;

    always @(posedge clk_xs) begin
        cyc <= cyc + 1;
        if (u_xs.state == RAMP && (u_xs.cmp_seen || u_xs.timeout))
            $display("fincat_clock: ramp copy=xs t_ns=%0d phase=%0d path=%s hp=%0d timeout=%0b",
                     t_ns, u_xs.phase, u_xs.path_b ? "B" : "A", u_xs.t_cross, u_xs.timeout);
    end

    always @(posedge clk_an)
        if (u_an.state == RAMP && (u_an.cmp_seen || u_an.timeout))
            $display("fincat_clock: ramp copy=an t_ns=%0d phase=%0d path=%s hp=%0d timeout=%0b",
                     t_ns, u_an.phase, u_an.path_b ? "B" : "A", u_an.t_cross, u_an.timeout);

    // the sensor held at x = 0
    assign dout = {sw_an, en_a_an, 3'd2, 3'd2};
endmodule

`default_nettype wire
