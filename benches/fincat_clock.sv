// Bench logic of the clock deck: two controllers on one CMP, one of them on a windowed analog clock.
`timescale 1ns / 1ps
`default_nettype none

module fincat_clock (
    input  wire [6:0]  din,   // clk_buf clk_xs rst_n en cmp x_high stop
    output wire [17:0] dout   // sw[9:0] en_a n_a[2:0] n_b[2:0] clk_gate
);
    wire clk_buf = din[6], clk_xs = din[5], rst_n = din[4], en = din[3], cmp = din[2];
    wire x_high = din[1], stop = din[0];
    wire [9:0]  sw_an, unused_sw_xs;
    wire        en_a_an, unused_en_a_xs;
    wire [11:0] unused_code_an, unused_raw_an, unused_code_xs, unused_raw_xs;
    wire        unused_an, unused_xs;
    wire        clk_an;

    // The settle before cal 1 is cut to 4 us: both copies see the same ramps whether or not
    // the current has settled.
    localparam int SETTLE = 400;

    fincat_ctrl #(.SETTLE_CYCLES(SETTLE)) u_an (
        .clk(clk_an), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(sw_an), .en_a(en_a_an),
        .code(unused_code_an), .code_raw(unused_raw_an), .valid(unused_an), .cal_done(),
        .err(), .ovr(), .ver(1'b0), .clk_s(1'b0), .ph(1'b0), .code_fine(), .ver_en(), .stop(),
        .kstart(), .trim(), .clkv()
    );
    fincat_ctrl #(.SETTLE_CYCLES(SETTLE)) u_xs (
        .clk(clk_xs), .rst_n(rst_n), .en(en), .cmp(cmp), .sw(unused_sw_xs), .en_a(unused_en_a_xs),
        .code(unused_code_xs), .code_raw(unused_raw_xs), .valid(unused_xs), .cal_done(),
        .err(), .ovr(), .ver(1'b0), .clk_s(1'b0), .ph(1'b0), .code_fine(), .ver_en(), .stop(),
        .kstart(), .trim(), .clkv()
    );

    // fincat_ctrl's S_RAMP: Verilator can't follow an enum item into a parameterised instance
    localparam logic [1:0] RAMP = 2'd3;
    localparam int RX = 9, PA = 5, PB = 4;     // bits of sw

    // ANALOG CLOCK WINDOWS
    // The buffered clock runs only where its edges can move a count: from LEAD clocks before a
    // ramp start is due and while X is near Vr (x_high), each until HOLD clocks after u_an
    // enters or leaves S_RAMP. RESET is the controller's reset before a ramp; were it shorter,
    // a ramp would start on the XSPICE clock and its window line would fail the figure.
    localparam int RESET = 100;
    localparam int LEAD = 8;
    localparam int HOLD = 4;

    reg [1:0]  x_sync = '0;
    reg [7:0]  pre_clocks = '0;     // u_an's clocks in the reset of a path, saturating
    reg [3:0]  hold = '0;
    reg        ramp_q = 1'b0;
    wire       ramp_an = u_an.state == RAMP;
    wire       reset_an = sw_an[RX] && (sw_an[PA] || sw_an[PB]) && !ramp_an;
    wire       want = x_sync[1] || pre_clocks >= 8'(RESET - LEAD) || hold != 0;

    always @(posedge clk_xs) begin
        x_sync <= {x_sync[0], x_high};
        pre_clocks <= !reset_an ? 8'd0 : pre_clocks + {7'd0, pre_clocks != 8'hff};
        ramp_q <= ramp_an;
        if (ramp_an != ramp_q) hold <= 4'(HOLD);
        else if (hold != 0)    hold <= hold - 1'b1;
    end

    // GLITCH-FREE CLOCK SWITCH
    // Both changes of sel fall where both clocks are low, just after a falling edge of the
    // buffered clock, so u_an sees exactly one rising edge a period. The gate into the bridge
    // changes only while the XSPICE clock is low and stays open until sel is back at 0.
    reg sel = 1'b0;                 // u_an on the buffered clock
    reg gate = 1'b0;
    always @(negedge clk_xs) gate <= want || sel;
    always @(negedge clk_buf) sel <= want && gate;
    assign clk_an = sel ? clk_buf : clk_xs;

    // RISING-EDGE COUNTS
    // Bench time counts the XSPICE clock's rising edges (10 ns each at 100 MHz).
    localparam int PERIOD_NS = 10;
    reg [31:0] edges_xs = '0;
    reg [31:0] edges_an = '0;
    reg [15:0] analog_edges = '0;   // u_an's rising edges in a row on the buffered clock
    reg        slipped = 1'b0;
    reg        ended = 1'b0;
    reg        stop_q = 1'b0;
    wire [31:0] t_ns = edges_xs * PERIOD_NS;

    always @(posedge clk_xs) edges_xs <= edges_xs + 1;

    always @(posedge clk_an) begin
        edges_an <= edges_an + 1;
        analog_edges <= !sel ? 16'd0 : analog_edges + {15'd0, analog_edges != 16'hffff};
    end

    // Both copies have seen the same number of rising edges at every falling edge of the
    // XSPICE clock, since the buffered clock lags by far less than half a period.
    always @(negedge clk_xs) begin
        stop_q <= stop;
        if (edges_an != edges_xs && !slipped) begin
            slipped <= 1'b1;
            $display("fincat_clock: slip t_ns=%0d xs=%0d an=%0d", t_ns, edges_xs, edges_an);
        end
        if (stop_q && !ended) begin
            ended <= 1'b1;
            $display("fincat_clock: end t_ns=%0d xs=%0d an=%0d", t_ns, edges_xs, edges_an);
        end
    end

    // CROSSING LOG
    // Every crossing that the counter times, the warm-up ramp's too, which is not stored.
    always @(posedge clk_xs)
        if (u_xs.state == RAMP && (u_xs.cmp_seen || u_xs.timeout))
            $display("fincat_clock: ramp copy=xs t_ns=%0d phase=%0d path=%s hp=%0d timeout=%0b",
                     t_ns, u_xs.phase, u_xs.path_b ? "B" : "A", u_xs.t_cross, u_xs.timeout);

    // A ramp start shows one edge late, as the first edge in S_RAMP, and is logged with the
    // buffered edges up to the edge that started it.
    reg ramp_an_q = 1'b0;
    always @(posedge clk_an) begin
        ramp_an_q <= ramp_an;
        if (ramp_an && !ramp_an_q)
            $display("fincat_clock: window t_ns=%0d edge=start clocks=%0d", t_ns, analog_edges);
        if (ramp_an && (u_an.cmp_seen || u_an.timeout)) begin
            $display("fincat_clock: ramp copy=an t_ns=%0d phase=%0d path=%s hp=%0d timeout=%0b",
                     t_ns, u_an.phase, u_an.path_b ? "B" : "A", u_an.t_cross, u_an.timeout);
            $display("fincat_clock: window t_ns=%0d edge=store clocks=%0d", t_ns,
                     sel ? analog_edges + {15'd0, analog_edges != 16'hffff} : 16'd0);
        end
    end

    // the sensor held at x = 0
    assign dout = {sw_an, en_a_an, 3'd2, 3'd2, gate};
endmodule

`default_nettype wire
