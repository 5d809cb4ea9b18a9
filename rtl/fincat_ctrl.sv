// fincat_ctrl: sequencer, crossing timer, divider and error checks of the FINCAT front end.
`timescale 1ns / 1ps
`default_nettype none

module fincat_ctrl #(
    parameter int SETTLE_CYCLES = 3200,  // 32 us: ramp current within 0.01 % before cal 1
    parameter int RESET_CYCLES  = 100,   // 1 us reset of the selected path before each ramp
    parameter int HP_BITS       = 15,    // 2^15 half periods (164 us) is the crossing time-out
    parameter int V_RESET_CYCLES = 240   // 2.4 us reset in vernier mode: the crossing's residue and a K count
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    input  wire        cmp,
    input  wire        ver,       // vernier mode, taken at each enable
    input  wire        clk_s,     // vernier ring
    input  wire        ph,        // CLKV sampled on each CLK_S rising edge
    output reg  [9:0]  sw,        // RX RA RB RC PA PB SA SB CA CB, [9] first
    output reg         en_a,
    output reg  [11:0] code,
    output reg  [11:0] code_raw,
    output reg         valid,     // one clock high with each new CODE
    output reg         cal_done,
    output reg         err,
    output reg         ovr,       // |CODE| > 1024: set with each CODE, held until the next
    output reg  [15:0] code_fine, // vernier mode: round(32768 N), with each CODE; else 16 CODE
    output wire        ver_en,    // vernier enable
    output wire        stop,
    output reg         kstart,
    output reg  [3:0]  trim,
    output wire        clkv       // CLK, gated on only while the ring runs
);
    localparam int RX = 9, RA = 8, RB = 7, RC = 6, PA = 5, PB = 4, SA = 3, SB = 2, CA = 1, CB = 0;
    localparam int CW = HP_BITS - 1;          // full-period counter width
    localparam int TB = HP_BITS + 6;          // a crossing in vernier units, K (periods + 1) - j, K <= 64
    localparam int TW = TB + 2;               // signed sums and differences of crossing times

    // The divider takes its steps from the period counter in the reset after a conversion's
    // B crossing: CODE at count 14, CODE_RAW at 27 and, in vernier mode, CODE_FINE at 44 (in
    // today's mode CODE_FINE is 16 CODE, so VALID keeps its time). In vernier mode the
    // crossing's residue is read at V_READ and turned into vernier units by V_OPS, and the
    // calibration sums and the divider follow from there.
    localparam int CAL_LAST = 14, RAW_LAST = 27, FINE_LAST = 44;
    localparam int V_READ = 80;               // ring done: K + 2 periods after the crossing
    localparam int V_OPS = V_READ + 8;
    localparam int V_KARM = 96, V_KREAD = 224;
    localparam int V_ARM = V_RESET_CYCLES - 8;
    localparam int K_MIN = 8, K_MAX = 64;
`ifndef SYNTHESIS
    initial if (RESET_CYCLES < FINE_LAST + 2) $fatal(1, "RESET_CYCLES must cover the divide");
    initial if (V_ARM <= V_KREAD || V_OPS + FINE_LAST + 2 > V_RESET_CYCLES)
        $fatal(1, "V_RESET_CYCLES must cover the residue, the K count and the divide");
    initial if (V_OPS % 8 != 0) $fatal(1, "V_OPS must be a multiple of 8 for the delta limit");
`endif

    // RESET AND INPUT SYNCHRONISERS
    // The reset synchroniser is clocked only until it has released rst_ok.
    wire      clk_rst;
    reg [1:0] rst_sync;
    always_ff @(posedge clk_rst or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_ok = rst_sync[1];

    reg [1:0] en_sync;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) en_sync <= 2'b00;
        else         en_sync <= {en_sync[0], en};
    wire run = en_sync[1];

    // SEQUENCER STATE
    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_PRE, S_RAMP} state_t;
    typedef enum logic [1:0] {P_CAL1, P_CAL2, P_CONV, P_CAL0} phase_t;

    state_t          state;
    phase_t          phase;
    reg              path_b;     // 0: path A, 1: path B
    reg              pair;       // cal 1: first or second A/B pair
    reg              warm;       // the warm-up ramp before cal 1, whose crossing is not stored
    reg [3:0]        count_low;  // settle and reset cycles, full periods of a ramp
    reg [CW-5:0]     count_high;
    wire [CW-1:0]    count = {count_high, count_low};
    reg              div_start;  // t1 and t2 of a good conversion are stored
    reg              conv_err;   // an error in this conversion's A or B ramp
    reg              ver_q;      // vernier mode of this enable
    reg              prev_slow;  // cal 0: the trim before read K below K_MIN
    reg [6:0]        k;          // CLK_S cycles a clock period's slip, from cal 0
    reg              v_pending;  // a stored crossing whose residue is read in this reset
    reg              div_wait;   // vernier mode: the B crossing of a good conversion

    // STORED COUNTS
    reg [TB-1:0]        t1;      // every A crossing: tA1, tA2, t0a, t1
    reg [TB-1:0]        t2;      // every B crossing
    reg [TB:0]          ramp2;   // tA1 + tA2 = 2 tA in calibration, then 2 (tA - t0a)
    reg signed [TW-1:0] delta2;  // (tA1 - tB1) + (tA2 - tB2) = 2 delta
    reg [TW-1:0]        t0;      // t0a + t0b

    // Time is counted in half periods of CLK (5 ns at 100 MHz): CMP is synchronised on both
    // edges. The synchronisers' latency is alike in every ramp, so it cancels in t1 - t2 and is
    // part of T0 in t1 + t2.
    reg [1:0] cmp_p;  // samples at the rising edges
    reg [1:0] cmp_n;  // samples at the falling edges
    // At a rising edge, cmp_n[1] holds CMP of 1.5 periods ago and cmp_p[1] of 2 periods ago:
    // the falling-edge sample is the newer one, so it is the first to read high.
    wire cmp_seen = cmp_n[1];

    // The crossing in half periods: two per full period, one less where the older rising-edge
    // sample reads high too (the crossing came before that sample).
    wire [HP_BITS-1:0] t_cross = {count, ~cmp_p[1]};
    wire               timeout = &count;

    // DIVIDER STATE
    typedef enum logic [2:0] {D_IDLE, D_LOAD, D_CAL, D_RAW, D_FINE} dstate_t;
    dstate_t dstate;

    // VERNIER TIMES
    // In vernier mode a crossing's count runs on into the reset: the ring, started by CMP,
    // counts j in its own clock, and the stored count becomes K (periods + c) - j, where c is
    // 1 for a crossing in the clock's high half (h) or for a residue that wrapped past the
    // start delay (j > K/2 with h = 0). This is K m - j, plus K where it wrapped, with
    // m = periods - 1 + h the first CLK rising edge after the crossing, and one period more
    // in every crossing, which cancels like the synchronisers' latency.
    wire [6:0] v_count;          // j, or K in a K count
    wire       v_done;           // CLK_S domain
    reg  [1:0] v_done_sync;
    wire       v_ready = v_done_sync[1];

    // EVENTS
    // Each clock domain below is clocked only where its registers change: the sequencer on
    // these events, the stored counts on a crossing or on the arithmetic in the two clocks
    // after one, the divider through its steps.
    // a count of the reset, from the crossing in today's mode and from V_OPS in vernier mode,
    // and n counts before the reset's end
`define AT_OP(n) (ver_q ? count == CW'(V_OPS + (n)) : count == CW'(n))
`define AT_END(n) (ver_q ? count == CW'(V_RESET_CYCLES - 1 - (n)) : count == CW'(RESET_CYCLES - 1 - (n)))
    wire in_pre     = run && state == S_PRE;
    wire settle_end = run && state == S_SETTLE && count == CW'(SETTLE_CYCLES - 1);
    wire check_cal  = in_pre && phase == P_CONV && !cal_done && `AT_OP(1);
    wire sensors_off = in_pre && phase != P_CONV && `AT_END(1);
    wire ramp_start = in_pre && phase != P_CAL0 && `AT_END(0);
    wire ramp_end   = run && state == S_RAMP && (cmp_seen || timeout);
    wire cal_lost   = ramp_end && timeout && phase != P_CONV;
    wire stored     = ramp_end && !cal_lost && !warm;

    // vernier events: the residue read, the steps that turn it into vernier units, the K
    // count of cal 0 and of the reset before each conversion
    wire in_ver     = in_pre && ver_q;
    wire v_read     = in_ver && count == CW'(V_READ);
    wire v_step     = in_ver && v_pending && count >= CW'(V_READ) && count < CW'(V_READ + 7);
    wire v_write    = in_ver && v_pending && count == CW'(V_READ + 7);
    wire k_counted  = in_ver && (phase == P_CAL0 || (phase == P_CONV && !path_b));
    wire k_read     = k_counted && count == CW'(V_KREAD);
    wire k_slow     = v_ready && v_count < 7'(K_MIN);
    wire k_in_range = v_ready && v_count >= 7'(K_MIN) && v_count <= 7'(K_MAX);
    wire k_held     = v_ready && v_count + 7'd1 >= k && v_count <= k + 7'd1;

    // Cal 0 searches from the slowest trim and takes the first K in range only after a K
    // below it, so a ring already faster than the clock is refused (its pattern is alike).
    wire k_found    = k_read && phase == P_CAL0 && k_in_range && prev_slow;
    wire k_next     = k_found || (k_read && phase == P_CAL0 && k_slow && trim != 4'hf);

    // A residue that never came fails its calibration, or its conversion; a K count that
    // failed, or moved by more than one, restarts calibration.
    wire v_lost     = v_read && v_pending && !v_ready;
    wire v_restart  = (v_lost && !cal_done) || (k_read && phase == P_CAL0 && !k_next) ||
                      (k_read && phase == P_CONV && !k_held);

    wire seq_event  = run ? state == S_IDLE || settle_end || check_cal || sensors_off ||
                            ramp_start || ramp_end || div_start ||
                            (dstate == D_LOAD && cal_done) || v_lost || v_write || k_read
                          : state != S_IDLE;

    // CLOCK GATES
    wire clk_count, clk_count_high, clk_seq, clk_store, clk_div, clk_ver;
    wire clk_t1, clk_t2, clk_ramp2, clk_delta2, clk_t0, clk_code, clk_raw, clk_fine;
    wire count_clear;
    wire cal_ok;
    wire op_ramp2, op_delta2, op_t0;
    wire d_step, d_check;
    wire div_busy = div_start || dstate != D_IDLE || valid || v_step || d_step || d_check;
    wire cal_last  = dstate == D_CAL && `AT_OP(CAL_LAST);
    wire raw_last  = dstate == D_RAW && `AT_OP(RAW_LAST);
    wire fine_last = dstate == D_FINE && `AT_OP(FINE_LAST);
    reg  v_arm, v_clear, v_hold, v_mode_k;

    // The kit's latch-based cell in synthesis, so every gate is a cell of its own name in the
    // netlist; its behaviour (fincat_clock_gate) in simulation.
`ifdef SYNTHESIS
`define FINCAT_GATE(NAME, CLOCK, ENABLE, GATED) \
    sg13g2_lgcp_1 NAME (.CLK(CLOCK), .GATE(ENABLE), .GCLK(GATED));
`else
`define FINCAT_GATE(NAME, CLOCK, ENABLE, GATED) \
    fincat_clock_gate NAME (.clk(CLOCK), .enable(ENABLE), .gclk(GATED));
`endif

    // The CMP synchronisers share the counter's clock, so they run through each reset too,
    // since the ramp start checks cmp_seen.
    `FINCAT_GATE(gate_rst, clk, !rst_ok, clk_rst)
    `FINCAT_GATE(gate_count, clk, run, clk_count)
    `FINCAT_GATE(gate_count_high, clk, run && (count_clear || &count_low), clk_count_high)
    `FINCAT_GATE(gate_seq, clk, seq_event, clk_seq)
    `FINCAT_GATE(gate_store, clk, stored || op_ramp2 || op_delta2 || op_t0 || v_write, clk_store)
    `FINCAT_GATE(gate_div, clk, div_busy, clk_div)
    `FINCAT_GATE(gate_ver, clk, ver_q && (run || v_arm || !v_clear || kstart || v_hold), clk_ver)

    `FINCAT_GATE(gate_t1, clk_store, (stored && !path_b) || (v_write && path_b), clk_t1)
    `FINCAT_GATE(gate_t2, clk_store, (stored && path_b) || (v_write && !path_b), clk_t2)
    `FINCAT_GATE(gate_ramp2, clk_store, op_ramp2, clk_ramp2)
    `FINCAT_GATE(gate_delta2, clk_store, op_delta2, clk_delta2)
    `FINCAT_GATE(gate_t0, clk_store, op_t0, clk_t0)
    `FINCAT_GATE(gate_code, clk_div, cal_last, clk_code)
    `FINCAT_GATE(gate_raw, clk_div, raw_last, clk_raw)
    `FINCAT_GATE(gate_fine, clk_div, ver_q ? fine_last : raw_last, clk_fine)

    // CMP SYNCHRONISERS
    always_ff @(posedge clk_count or negedge rst_ok)
        if (!rst_ok) cmp_p <= 2'b00;
        else         cmp_p <= {cmp_p[0], cmp};
    always_ff @(negedge clk_count or negedge rst_ok)
        if (!rst_ok) cmp_n <= 2'b00;
        else         cmp_n <= {cmp_n[0], cmp};

    // PERIOD COUNTER
    // Cleared where the sequencer starts a settle, a reset or a ramp; the high bits are clocked
    // once in 16 counts.
    assign count_clear = state == S_IDLE || settle_end || ramp_start || ramp_end ||
                         (check_cal && !cal_ok) || v_restart || k_next;

    always_ff @(posedge clk_count or negedge rst_ok)
        if (!rst_ok)          count_low <= '0;
        else if (count_clear) count_low <= '0;
        else                  count_low <= count_low + 1'b1;

    always_ff @(posedge clk_count_high or negedge rst_ok)
        if (!rst_ok)          count_high <= '0;
        else if (count_clear) count_high <= '0;
        else                  count_high <= count_high + 1'b1;

    // SWITCH PATTERNS
    // pre = 1 while the selected path is reset before its ramp. Every switch that is open
    // against a ramp has Vr or the same ramp on its far side: in a conversion the idle path's
    // calibration switch is closed, so that path rests on Cc, which the switch matrix holds at
    // Vr; in cal 1 both calibration switches are closed, so NA, NC and NB ramp together and the
    // A and B ramps see the same open switches.
    function automatic [9:0] pattern(input phase_t p, input logic b, input logic pre);
        logic [9:0] s;
        s = '0;
        s[RX] = pre;
        if (!b) s[PA] = 1'b1;
        else    s[PB] = 1'b1;
        case (p)
            P_CAL1: begin
                s[RA] = pre;
                s[RB] = pre;
                s[RC] = pre;
                s[CA] = 1'b1;
                s[CB] = 1'b1;
                // Sensor switches close with the resets, so the pads are held at 0 V, and
                // open one clock before the ramp (DR-2): see the S_PRE state.
                s[SA] = pre;
                s[SB] = pre;
            end
            P_CAL2: begin
                // RC stays open, so Cc's hold keeps NC at Vr from the end of cal 1 B and the
                // first conversion draws no charge from VR.
                s[RA] = b ? 1'b1 : pre;             // the other path stays reset
                s[RB] = b ? pre : 1'b1;
                s[SA] = pre;
                s[SB] = pre;
            end
            default: begin                          // conversion
                if (!b) begin
                    s[RA] = pre; s[SA] = 1'b1; s[CB] = 1'b1;
                end else begin
                    s[RB] = pre; s[SB] = 1'b1; s[CA] = 1'b1;
                end
            end
        endcase
        return s;
    endfunction

    localparam logic [9:0] ALL_RESET = (10'b1 << RX) | (10'b1 << RA) | (10'b1 << RB) |
                                       (10'b1 << RC) | (10'b1 << SA) | (10'b1 << SB);

    // PLAUSIBILITY LIMITS
    // Calibration: |delta| < 2 % and T0 < 40 % of tA, as 50 |delta2| < ta2 and 5 T0 < ta2,
    // with ta2 in ramp2 until the check. Together they keep tA - t0a above 0.6 tA, which the
    // window relies on. The high bits of |delta2| and T0 are left out of the products: any of
    // them set exceeds ta2 alone. The delta limit is taken on the shared adder in the reset
    // where delta2 is complete and held in delta_ok to the check.
    localparam int LW = TB + 2;               // the products and ta2
    localparam int DB = TB - 4;
    localparam int T0B = TB - 1;
    reg           delta_ok;
    wire          delta_small = delta2[TW-1] ? &delta2[TW-1:DB] && delta2[DB-1:0] != '0
                                             : delta2[TW-1:DB] == '0;
    wire [LW-1:0] t0_x5      = LW'({t0[T0B-1:0], 2'b0}) + LW'(t0[T0B-1:0]);
    wire          t0_ok      = t0[TW-1:T0B] == '0 && t0_x5 < LW'(ramp2);
    assign        cal_ok     = delta_ok && t0_ok;

    // SEQUENCER
    wire    cal1_done = phase == P_CAL1 && path_b && pair;   // the last cal 1 ramp
    wire    cal2_done = phase == P_CAL2 && path_b;
    phase_t next_phase;
    always_comb
        if (cal1_done)      next_phase = P_CAL2;
        else if (cal2_done) next_phase = P_CONV;
        else                next_phase = phase;

    reg in_window;  // the plausibility window of the conversion in the divider

    // A failed calibration flags ERR and starts again at the reset before the warm-up ramp,
    // or in vernier mode at cal 0 from the slowest trim.
    task automatic restart_cal;
        err <= 1'b1; cal_done <= 1'b0; v_pending <= 1'b0;
        state <= S_PRE; path_b <= 1'b0; pair <= 1'b0;
        phase <= phase_t'(ver_q ? P_CAL0 : P_CAL1); warm <= !ver_q;
        trim <= 4'h0; prev_slow <= 1'b0;
        sw <= pattern(P_CAL1, 1'b0, 1'b1);
    endtask

    // EN low or RST_N low aborts at once: every node reset, path and calibration switches
    // open, EN_A low.
    always_ff @(posedge clk_seq or negedge rst_ok) begin
        if (!rst_ok) begin
            state <= S_IDLE; phase <= P_CAL1; path_b <= 1'b0; pair <= 1'b0; warm <= 1'b0;
            sw <= ALL_RESET; en_a <= 1'b0; cal_done <= 1'b0; err <= 1'b0;
            div_start <= 1'b0; conv_err <= 1'b0;
            ver_q <= 1'b0; trim <= 4'h0; prev_slow <= 1'b0; k <= 7'd0; v_pending <= 1'b0;
            div_wait <= 1'b0;
        end else if (!run) begin
            state <= S_IDLE; sw <= ALL_RESET; en_a <= 1'b0; cal_done <= 1'b0; div_start <= 1'b0;
            v_pending <= 1'b0;
        end else begin
            div_start <= 1'b0;
            // the window decides ERR for a conversion whose ramps were good
            if (dstate == D_LOAD && cal_done) err <= !in_window;
            case (state)
                S_IDLE: begin
                    en_a <= 1'b1; sw <= ALL_RESET; state <= S_SETTLE;
                    phase <= phase_t'(ver ? P_CAL0 : P_CAL1); path_b <= 1'b0; pair <= 1'b0;
                    ver_q <= ver; trim <= 4'h0; prev_slow <= 1'b0;
                end
                S_SETTLE: if (settle_end) begin
                    sw <= pattern(P_CAL1, 1'b0, 1'b1); state <= S_PRE; warm <= !ver_q;
                end
                S_PRE: begin
                    // vernier mode: the residue of the last crossing, and the K counts of
                    // cal 0 and before each conversion
                    if (v_lost && cal_done) begin err <= 1'b1; conv_err <= 1'b1; end
                    if (v_write) begin
                        v_pending <= 1'b0;
                        div_start <= div_wait && !conv_err;
                    end
                    if (k_next) begin
                        if (k_found) begin
                            k <= v_count; phase <= P_CAL1; warm <= 1'b1;
                        end else begin
                            trim <= trim + 1'b1; prev_slow <= 1'b1;
                        end
                    end
                    if (v_restart) restart_cal();

                    // calibration limits, one clock into the first reset after cal 2, where
                    // the stored counts hold T0
                    if (check_cal) begin
                        if (cal_ok) cal_done <= 1'b1;
                        else        restart_cal();
                    end

                    if (sensors_off) begin
                        sw[SA] <= 1'b0;             // sensors open one clock before the ramp (DR-2)
                        sw[SB] <= 1'b0;
                    end

                    if (ramp_start) begin
                        if (cmp_seen && phase != P_CONV) restart_cal();
                        else begin
                            if (!path_b) conv_err <= cmp_seen;
                            else if (cmp_seen) conv_err <= 1'b1;
                            if (cmp_seen) err <= 1'b1;  // CMP already high at the ramp start
                            sw <= pattern(phase, path_b, 1'b0);
                            state <= S_RAMP;
                        end
                    end
                end
                S_RAMP: begin
                    if (cal_lost) restart_cal();
                    else if (ramp_end && warm) begin
                        // A warm-up ramp on cal 1 A's pattern, not stored, comes first, so
                        // that every cal 1 ramp follows a crossing 1 us earlier, as every
                        // conversion does. The first ramp after a long reset runs short.
                        state <= S_PRE; warm <= 1'b0;
                        sw <= pattern(P_CAL1, 1'b0, 1'b1);
                    end else if (ramp_end) begin
                        if (timeout) begin err <= 1'b1; conv_err <= 1'b1; end
                        if (phase == P_CONV && path_b && !conv_err && !timeout) begin
                            if (ver_q) div_wait <= 1'b1;
                            else       div_start <= 1'b1;
                        end else div_wait <= 1'b0;
                        v_pending <= ver_q;
                        state <= S_PRE;
                        phase <= next_phase;
                        path_b <= !path_b;
                        if (phase == P_CAL1 && path_b) pair <= !pair;
                        sw <= pattern(next_phase, !path_b, 1'b1);
                    end
                end
                default: state <= S_IDLE;
            endcase
        end
    end

    // STORED COUNTS
    // t1 and t2 take every crossing; the calibration sums are built from them in the first
    // two clocks of the next reset, on one adder: delta2 gains tA - tB in two steps for the
    // second pair, T0 is t0a + t0b, and at the check ramp2 becomes 2 (tA - t0a).
    wire after_cal1_a  = in_pre && phase == P_CAL1 && path_b;
    wire after_pair1_b = in_pre && phase == P_CAL1 && !path_b && pair;
    wire after_pair2_b = in_pre && phase == P_CAL2 && !path_b;
    wire after_cal2_b  = in_pre && phase == P_CONV && !path_b && !cal_done;

    assign op_ramp2  = (after_cal1_a && `AT_OP(0)) || check_cal;
    assign op_delta2 = (after_pair1_b && `AT_OP(0)) || (after_pair2_b && (`AT_OP(0) || `AT_OP(1)));
    assign op_t0     = after_cal2_b && `AT_OP(0);

    // The delta limit: acc = -50 |delta2| by Horner's rule over 50's bits (110010) in counts
    // 2 to 7, then ramp2 + acc at count 8. V_OPS is a multiple of 8.
    wire   op_block  = ver_q ? count[CW-1:3] == (CW-3)'(V_OPS / 8) : count[CW-1:3] == '0;
    assign d_step    = after_pair2_b && op_block && count[2:1] != 2'b00;
    assign d_check   = after_pair2_b && `AT_OP(8);
    wire   d_bit     = count[2:0] == 3'd2 || count[2:0] == 3'd3 || count[2:0] == 3'd6;

    // Vernier units: the divider's register accumulates K (periods + c) over K's seven bits,
    // MSB first, and the last step subtracts j into the crossing's count.
    localparam int AW = TW + 1;               // 50 |delta2| up to 50 2^DB, past ta2's range
    localparam int PW = TB + 2;               // den and the partial remainder
    localparam int QW = 17;                   // quotient bits of CODE_FINE's division
    reg  [PW+QW-1:0] acc;        // partial remainder, then the quotient's bits
    wire [TB-1:0]    v_cross  = path_b ? t1 : t2;              // the crossing of this reset
    wire [2:0]       v_bit    = count[2:0];                   // V_READ is a multiple of 8
    wire             v_k_bit  = k[3'd6 - v_bit];
    wire             v_carry  = v_cross[0] || {v_count, 1'b0} > {1'b0, k};

    // Operands are zero except in the clock of their step, so the counter's toggling during
    // a ramp does not run through the adder.
    logic signed [AW-1:0] add_a, add_b;
    logic                 add_sub, add_carry;
    always_comb begin
        add_a = '0; add_b = '0; add_sub = 1'b0; add_carry = 1'b0;
        if (v_step) begin                                     // acc = 2 acc + K bit (periods + c)
            if (v_bit != 3'd0) add_a = AW'({acc[AW-2:0], 1'b0});
            if (v_k_bit) begin
                add_b = AW'(v_cross[TB-1:1]);
                add_carry = v_carry;
            end
        end else if (d_step) begin                            // acc = 2 acc - |delta2| bit
            if (count[2:0] != 3'd2) add_a = AW'({acc[AW-2:0], 1'b0});
            if (d_bit) begin
                add_b = AW'(delta2); add_sub = !delta2[TW-1];
            end
        end else if (d_check) begin                           // ta2 - 50 |delta2|
            add_a = AW'(ramp2); add_b = AW'(acc[AW-1:0]);
        end else if (v_write) begin                           // count = acc - j
            add_a = AW'(acc[AW-1:0]); add_b = AW'(v_count); add_sub = 1'b1;
        end else if (op_ramp2 && !check_cal) begin            // ramp2 (+)= tA
            if (pair) add_a = AW'(ramp2);
            add_b = AW'(t1);
        end else if (check_cal) begin                         // ramp2 -= 2 t0a
            add_a = AW'(ramp2); add_b = AW'({t1, 1'b0}); add_sub = 1'b1;
        end else if (op_delta2 && after_pair1_b) begin        // delta2 = tA1 - tB1
            add_a = AW'(t1); add_b = AW'(t2); add_sub = 1'b1;
        end else if (op_delta2) begin                         // delta2 += tA2, then -= tB2
            add_a = AW'(delta2);
            add_b = count[0] ? AW'(t2) : AW'(t1);
            add_sub = count[0];
        end else if (op_t0) begin                             // T0 = t0a + t0b
            add_a = AW'(t1); add_b = AW'(t2);
        end
    end
    wire signed [AW-1:0] add_sum = add_a + (add_sub ? ~add_b : add_b) + AW'(add_sub || add_carry);

    // The crossing reaches t1 and t2 only in the clock that stores it, so the counter does
    // not toggle their inputs through a ramp.
    wire [TB-1:0] cross_in = stored ? TB'(t_cross) : add_sum[TB-1:0];

    always_ff @(posedge clk_t1 or negedge rst_ok)
        if (!rst_ok) t1 <= '0;
        else         t1 <= cross_in;
    always_ff @(posedge clk_t2 or negedge rst_ok)
        if (!rst_ok) t2 <= '0;
        else         t2 <= cross_in;
    always_ff @(posedge clk_ramp2 or negedge rst_ok)
        if (!rst_ok) ramp2 <= '0;
        else         ramp2 <= add_sum[TB:0];
    always_ff @(posedge clk_delta2 or negedge rst_ok)
        if (!rst_ok) delta2 <= '0;
        else         delta2 <= add_sum[TW-1:0];
    always_ff @(posedge clk_t0 or negedge rst_ok)
        if (!rst_ok) t0 <= '0;
        else         t0 <= add_sum[TW-1:0];

    // DIVIDER OPERANDS
    // CODE      = round(2048 (t1 - t2 - delta) / (t1 + t2 - T0)), saturated to -2048..2047
    // CODE_RAW  = round(2048 (t1 - t2) / (t1 + t2))
    // CODE_FINE = round(32768 (t1 - t2 - delta) / (t1 + t2 - T0)), saturated to 16 bits
    localparam int DW = TW + 2;               // the divider's signed operands
    wire signed [DW-1:0] s_t1 = $signed({{(DW-TB){1'b0}}, t1});
    wire signed [DW-1:0] s_t2 = $signed({{(DW-TB){1'b0}}, t2});
    wire signed [DW-1:0] s_t0 = $signed({2'b00, t0});
    wire signed [DW-1:0] s_d2 = $signed({{2{delta2[TW-1]}}, delta2});
    wire signed [DW-1:0] num_raw = s_t1 - s_t2;
    wire signed [DW-1:0] den_raw = s_t1 + s_t2;
    wire signed [DW-1:0] num_cal = (num_raw <<< 1) - s_d2;       // 2 (t1 - t2 - delta)
    wire signed [DW-1:0] den_half = den_raw - s_t0;              // t1 + t2 - T0
    wire signed [DW-1:0] den_cal = den_half <<< 1;

    // Conversion: 1.75 (tA - t0a) <= t1 + t2 - T0 <= 3.25 (tA - t0a), as 7 ramp2 <= 4 den_cal
    // <= 13 ramp2, taken from the excess 4 den_cal - 8 ramp2 as >= -ramp2 and <= 5 ramp2.
    localparam int WW = DW + 3;
    wire signed [WW-1:0] ramp2_w   = $signed({{(WW-TB-1){1'b0}}, ramp2});
    wire signed [WW-1:0] excess    = (WW'(den_half) - ramp2_w) <<< 3;
    wire signed [WW-1:0] ramp2_x5  = (ramp2_w <<< 2) + ramp2_w;
    wire signed [WW-1:0] low_sum   = excess + ramp2_w;
    wire                 window_ok = !low_sum[WW-1] && excess <= ramp2_x5;

    // The code of a magnitude q with its sign, saturated to -2048..2047, and the fine code's.
    function automatic [11:0] signed_code(input logic n, input logic b, input logic [12:0] q);
        if (n) return (b || q >= 13'd2048) ? 12'h800 : 12'(-$signed({1'b0, q[11:0]}));
        else   return (b || q >= 13'd2047) ? 12'h7ff : q[11:0];
    endfunction

    function automatic [15:0] signed_fine(input logic n, input logic b, input logic [16:0] q);
        if (n) return (b || q >= 17'd32768) ? 16'h8000 : 16'(-$signed({1'b0, q[15:0]}));
        else   return (b || q >= 17'd32767) ? 16'h7fff : q[15:0];
    endfunction

    // DIVIDER
    // q = round(2048 |num| / den) = floor((2048 |num| + den / 2) / den), 13 steps of restoring
    // division for CODE, 13 for CODE_RAW and 17 for CODE_FINE (32768 in place of 2048). The
    // remainder shifts left with the dividend's low bits, and the quotient's bits fill in
    // behind them; a 13-step dividend is loaded four bits up, so its quotient ends in the low
    // bits too.
    wire                 load_raw  = cal_last;
    wire                 load_fine = raw_last && ver_q;
    wire                 loading   = dstate == D_LOAD || load_raw || load_fine;
    wire signed [DW-1:0] num_load = load_raw ? num_raw : num_cal;
    wire        [DW-1:0] den_load = load_raw ? den_raw : den_cal;
    wire        [PW-1:0] den_step = PW'(dstate == D_RAW ? den_raw : den_cal);
    wire        [DW-1:0] mag      = num_load[DW-1] ? -num_load : num_load;
    wire        [DW-1:0] half_den = den_load >> 1;
    wire [PW+QW-1:0]     dividend = (PW+QW)'({mag, 15'b0}) +
                                    (load_fine ? (PW+QW)'(half_den) : (PW+QW)'({half_den, 4'b0}));

    reg              neg, big;
    wire [PW:0]      trial    = {acc[PW+QW-1:QW], acc[QW-1]} - {1'b0, den_step};
    wire             fits     = !trial[PW];
    wire [QW-1:0]    quotient = {acc[QW-2:0], fits};

    always_ff @(posedge clk_div or negedge rst_ok) begin
        if (!rst_ok) begin
            dstate <= D_IDLE; acc <= '0; neg <= 1'b0; big <= 1'b0; in_window <= 1'b0;
            valid <= 1'b0; delta_ok <= 1'b0;
        end else if (!run) begin
            dstate <= D_IDLE; valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            in_window <= window_ok;
            if (dstate != D_IDLE)
                acc <= {fits ? trial[PW-1:0] : {acc[PW+QW-2:QW], acc[QW-1]}, quotient};
            if (v_step || d_step) acc <= (PW+QW)'($unsigned(add_sum));
            if (d_check) delta_ok <= delta_small && !add_sum[AW-1] && add_sum != '0;
            if (loading) begin
                acc <= dividend;
                neg <= num_load[DW-1];
                big <= mag >= den_load;             // |N| >= 1: saturated, and beyond the steps
            end
            case (dstate)
                D_IDLE: if (div_start) dstate <= D_LOAD;
                D_LOAD: if (in_window) dstate <= D_CAL;
                        else           dstate <= D_IDLE;   // no code: ERR is set
                D_CAL:  if (cal_last) dstate <= D_RAW;
                D_RAW:  if (raw_last) begin
                    if (ver_q) dstate <= D_FINE;
                    else begin
                        valid <= 1'b1;
                        dstate <= D_IDLE;
                    end
                end
                default: if (fine_last) begin
                    valid <= 1'b1;
                    dstate <= D_IDLE;
                end
            endcase
        end
    end

    always_ff @(posedge clk_code or negedge rst_ok)
        if (!rst_ok) begin
            code <= '0; ovr <= 1'b0;
        end else begin
            code <= signed_code(neg, big, quotient[12:0]);
            ovr  <= big || quotient > 17'd1024;
        end
    always_ff @(posedge clk_raw or negedge rst_ok)
        if (!rst_ok) code_raw <= '0;
        else         code_raw <= signed_code(neg, big, quotient[12:0]);
    always_ff @(posedge clk_fine or negedge rst_ok)
        if (!rst_ok)     code_fine <= '0;
        else if (ver_q)  code_fine <= signed_fine(neg, big, quotient);
        else             code_fine <= {code, 4'b0};

    // VERNIER CONTROL
    // Before each ramp the ring is armed (STOP low) while CMP is low, so CMP's rise starts it;
    // its residue is read at V_READ. A K count arms it at V_KARM and starts it from KSTART on
    // the next clock edge. CLKV runs from CMP or KSTART until the count is done; it is the
    // detector's data, so the asynchronous gate's short first and last pulses do no harm.
    wire v_arm_ramp = in_ver && phase != P_CAL0 && count == CW'(V_ARM);
    wire v_arm_k    = k_counted && count == CW'(V_KARM);
    wire v_k_start  = k_counted && count == CW'(V_KARM + 1);
    wire v_disarm   = in_ver && (count == CW'(V_READ) || count == CW'(V_KREAD));
    wire v_free     = in_ver && (count == CW'(V_OPS) || count == CW'(V_KREAD + 1));

    always_ff @(posedge clk_ver or negedge rst_ok)
        if (!rst_ok) begin
            v_arm <= 1'b0; v_clear <= 1'b1; v_hold <= 1'b0; v_mode_k <= 1'b0; kstart <= 1'b0;
            v_done_sync <= 2'b00;
        end else if (!run) begin
            v_arm <= 1'b0; v_clear <= 1'b1; v_hold <= 1'b0; kstart <= 1'b0; v_done_sync <= 2'b00;
        end else begin
            v_done_sync <= {v_done_sync[0], v_done};
            if (v_arm_ramp || v_arm_k) begin
                v_arm <= 1'b1; v_clear <= 1'b0; v_mode_k <= v_arm_k;
            end
            if (v_k_start) kstart <= 1'b1;
            if (ramp_end) v_hold <= 1'b1;
            if (v_ready) begin kstart <= 1'b0; v_hold <= 1'b0; end
            if (v_disarm) begin v_arm <= 1'b0; kstart <= 1'b0; v_hold <= 1'b0; end
            if (v_free) v_clear <= 1'b1;
        end

    assign ver_en = ver_q && en_a;
    assign stop   = !v_arm || v_done;
    assign clkv   = clk && v_arm && !v_done && (cmp || kstart || v_hold);

    // RESIDUE COUNTER
    // Clocked by CLK_S. At each edge it sees the detector's sample of the edge before, so the
    // first edge is skipped; it arms on a low sample and stops at the first low-to-high step,
    // holding j. A K count restarts there and stops at the next step, holding K. v_clear
    // resets it only while the ring is stopped.
    reg [6:0] v_steps;
    reg       v_started, v_armed, v_first, v_stopped;
    always_ff @(posedge clk_s or posedge v_clear)
        if (v_clear) begin
            v_steps <= 7'd0; v_started <= 1'b0; v_armed <= 1'b0; v_first <= 1'b0;
            v_stopped <= 1'b0;
        end else if (!v_stopped) begin
            if (!v_started) v_started <= 1'b1;
            else begin
                if (!ph) v_armed <= 1'b1;
                if (ph && v_armed && v_mode_k && !v_first) begin
                    v_first <= 1'b1; v_armed <= 1'b0; v_steps <= 7'd1;
                end else if (ph && v_armed) v_stopped <= 1'b1;
                else if (v_steps != 7'h7f) v_steps <= v_steps + 1'b1;
            end
        end
    assign v_count = v_steps;
    assign v_done  = v_stopped;
endmodule

`undef FINCAT_GATE
`undef AT_OP
`undef AT_END

`default_nettype wire
