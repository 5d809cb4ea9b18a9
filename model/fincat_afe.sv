// fincat_afe: real-number model of the FINCAT analog core, one scheduled comparator edge a ramp.
`timescale 1ns / 1ps

module fincat_afe (
    input  real       AVDD, AVSS,  // supply, V
    input  real       IREF,        // bias reference current, A (1 uA)
    input  real       VR,          // comparator threshold, V (0.4)
    input  real       PADA, PADB,  // capacitance from each pad to ground, F (sensor plus board pad); 0 = open
    input  wire [9:0] SW,          // RX RA RB RC PA PB SA SB CA CB, SW[9] = RX ... SW[0] = CB, active high
    input  wire       EN_A,
    output logic      CMP = 1'b0
);
    // Each parameter takes +fincat_NAME=value at time 0. Declaration initialisers run before
    // any initial block, so a bench may still add to a parameter in its own initial block.
    function automatic real arg(input string name, input real fallback);
        real value;
        if ($value$plusargs({"fincat_", name, "=%g"}, value)) return value;
        return fallback;
    endfunction

    // PARAMETERS
    // Defaults: tools/model_params.py at tt (extracted switch matrix, mirror and comparator).
    real iref_nom  = arg("iref_nom",  1.0e-6);           // IREF of the extraction, A

    real i_a_cal1  = arg("i_a_cal1",  40.3374e-9);       // ramp current, A
    real i_a_cal2  = arg("i_a_cal2",  40.5834e-9);
    real i_a_conv  = arg("i_a_conv",  40.5810e-9);
    real i_b_cal1  = arg("i_b_cal1",  40.3374e-9);
    real i_b_cal2  = arg("i_b_cal2",  40.5834e-9);
    real i_b_conv  = arg("i_b_conv",  40.5810e-9);

    real cp_a_cal1 = arg("cp_a_cal1", 50.144e-15);       // node capacitance besides Cc and the pad, F
    real cp_a_cal2 = arg("cp_a_cal2", 50.144e-15);
    real cp_a_conv = arg("cp_a_conv", 48.399e-15);
    real cp_b_cal1 = arg("cp_b_cal1", 50.144e-15);
    real cp_b_cal2 = arg("cp_b_cal2", 50.144e-15);
    real cp_b_conv = arg("cp_b_conv", 48.398e-15);

    real q_a_cal1  = arg("q_a_cal1",  5.4095e-15);       // charge the release draws from the node, C
    real q_a_cal2  = arg("q_a_cal2",  1.3721e-15);
    real q_a_conv  = arg("q_a_conv",  3.5675e-15);
    real q_b_cal1  = arg("q_b_cal1",  5.4095e-15);
    real q_b_cal2  = arg("q_b_cal2",  1.3735e-15);
    real q_b_conv  = arg("q_b_conv",  3.5691e-15);

    real cc        = arg("cc",        2.00091e-12);      // cal 1 less cal 2: Cc and the idle node, F

    real td0       = arg("td0",       29.825e-9);        // td(s) = td0 + td1 sqrt(S10/s) + td2 S10/s, s
    real td1       = arg("td1",       432.245e-9);
    real td2       = arg("td2",       -47.239e-9);
    real td_fall   = arg("td_fall",   74.607e-9);        // CMP fall after X is reset, s

    logic bridged  = 1'b0;                               // PADA shorted to PADB

    localparam real S10 = 1.0e4;                         // 10 mV/us, V/s

    // LAST RAMP
    real ramp_start = 0.0;       // release, s
    real ramp_cross = 0.0;       // CMP rise: t_start + ((C + Cp) Vr + Q)/I + td(I/(C + Cp)), s
    real node_c     = 0.0;       // C + Cp of the ramping node, F

    // NODES
    localparam int NX = 0, NA = 1, NB = 2, NC = 3, NPA = 4, NPB = 5, NODES = 6;
    localparam int RX = 9, RA = 8, RB = 7, RC = 6, PA = 5, PB = 4, SA = 3, SB = 2, CA = 1, CB = 0;
    localparam int CAL1 = 0, CAL2 = 1, CONV = 2;

    real  v [NODES];             // node voltages at t_ref, V (0.0 at start)
    bit   in_x [NODES];          // joined to X
    real  t_ref   = 0.0;         // last update, s
    real  slope   = 0.0;         // dV/dt of X since t_ref, V/s
    real  current = 0.0;         // ramp current since t_ref, A
    logic ramping = 1'b0;
    real  due     = 0.0;         // pending CMP edge, s
    logic due_value;
    logic pending = 1'b0;

    // COMPARATOR DELAY
    function automatic real td(input real s);
        return td0 + td1 * $sqrt(S10 / s) + td2 * S10 / s;
    endfunction

    // PATH AND PHASE VALUES
    function automatic real i_of(input logic b, input int phase);
        case (phase)
            CAL1:    return b ? i_b_cal1 : i_a_cal1;
            CAL2:    return b ? i_b_cal2 : i_a_cal2;
            default: return b ? i_b_conv : i_a_conv;
        endcase
    endfunction

    function automatic real cp_of(input logic b, input int phase);
        case (phase)
            CAL1:    return b ? cp_b_cal1 : cp_a_cal1;
            CAL2:    return b ? cp_b_cal2 : cp_a_cal2;
            default: return b ? cp_b_conv : cp_a_conv;
        endcase
    endfunction

    function automatic real q_of(input logic b, input int phase);
        case (phase)
            CAL1:    return b ? q_b_cal1 : q_a_cal1;
            CAL2:    return b ? q_b_cal2 : q_a_cal2;
            default: return b ? q_b_conv : q_a_conv;
        endcase
    endfunction

    // CMP EDGES
    // One edge is pending at a time. Every timer reads the pending edge when it wakes and
    // fires it only if it is due, so a rescheduled or cancelled edge needs no kill: Icarus
    // does not keep a forked thread's copy of the task's automatic variables.
    task automatic schedule(input real delay_s, input logic value);
        due       = $realtime * 1.0e-9 + delay_s;
        due_value = value;
        pending   = 1'b1;
        fork
            begin
                #((due - $realtime * 1.0e-9) * 1.0e9);
                if (pending && $realtime * 1.0e-9 >= due - 1.0e-12) begin
                    CMP = due_value;
                    pending = 1'b0;
                end
            end
        join_none
    endtask

    task automatic cancel();
        pending = 1'b0;
    endtask

    // NODE UPDATE
    // On every input change: bring X to now, rebuild the node sets from SW, share charge into
    // the new X set, and schedule the next CMP edge.
    task automatic update();
        real  now, vx, c_path, c_total, q_release, charge, t_x;
        real  c_node [NODES];
        logic link [NODES][NODES];
        logic reset_node [NODES], held_node [NODES];
        logic hold, held, was_held, path_b, both;
        int   phase;

        now = $realtime * 1.0e-9;

        // X brought to now
        vx = ramping ? v[NX] + slope * (now - t_ref) : v[NX];
        if (vx > AVDD) vx = AVDD;
        for (int n = 0; n < NODES; n++) if (in_x[n]) v[n] = vx;
        was_held = !ramping;

        // switches
        for (int i = 0; i < NODES; i++)
            for (int j = 0; j < NODES; j++) link[i][j] = (i == j);
        link[NX][NA]   = SW[PA];
        link[NX][NB]   = SW[PB];
        link[NA][NC]   = SW[CA];
        link[NB][NC]   = SW[CB];
        link[NA][NPA]  = SW[SA];
        link[NB][NPB]  = SW[SB];
        link[NPA][NPB] = bridged;
        for (int i = 0; i < NODES; i++)
            for (int j = 0; j < i; j++) link[i][j] = link[j][i];

        // node sets: transitive closure
        for (int k = 0; k < NODES; k++)
            for (int i = 0; i < NODES; i++)
                for (int j = 0; j < NODES; j++)
                    if (link[i][k] && link[k][j]) link[i][j] = 1'b1;

        // A reset holds its whole node set at 0 V. Cc's hold, on while RC is open and CA and CB
        // are not both closed, holds NC's set at Vr: in a conversion the idle path rests there.
        hold = !SW[RC] && !(SW[CA] && SW[CB]);
        for (int n = 0; n < NODES; n++) begin
            reset_node[n] = (SW[RX] && link[n][NX]) || (SW[RA] && link[n][NA]) ||
                            (SW[RB] && link[n][NB]) || (SW[RC] && link[n][NC]);
            held_node[n]  = reset_node[n] || (hold && link[n][NC]);
            if (reset_node[n])     v[n] = 0.0;
            else if (held_node[n]) v[n] = VR;
        end
        held = held_node[NX];

        // phase and path of the X set
        // PA or PB chooses the path: in cal 1 both calibration switches join NA, NC and NB to
        // X. X alone is outside the sequence and ramps as cal 2 of path A; with PA and PB both
        // closed the two paths' values add.
        path_b = SW[PB] && !SW[PA];
        both   = SW[PA] && SW[PB];
        if (link[NX][NPA] || link[NX][NPB]) phase = CONV;
        else if (link[NX][NC])              phase = CAL1;
        else                                phase = CAL2;

        c_path    = cp_of(path_b, phase) + (both ? cp_of(1'b1, phase) : 0.0);
        q_release = q_of(path_b, phase) + (both ? q_of(1'b1, phase) : 0.0);
        current   = i_of(path_b, phase) * IREF / iref_nom;

        // NA and NB are part of the path's Cp (in cal 1 both are) and carry the voltage of X
        for (int n = 0; n < NODES; n++) c_node[n] = 0.0;
        c_node[NC]  = cc;
        c_node[NPA] = PADA;
        c_node[NPB] = PADB;

        c_total = c_path;
        for (int n = 0; n < NODES; n++) if (link[NX][n]) c_total += c_node[n];

        // charge sharing into the new X set; a release draws the switches' charge
        if (held) begin
            vx = v[NX];
        end else begin
            charge = c_path * v[NX];
            for (int n = 0; n < NODES; n++) if (link[NX][n]) charge += c_node[n] * v[n];
            if (was_held && EN_A) charge -= q_release;
            vx = charge / c_total;
        end
        for (int n = 0; n < NODES; n++) begin
            in_x[n] = link[NX][n];
            if (in_x[n]) v[n] = vx;
        end

        // The ramp current is taken as settled at EN_A: the controller's 32 us settle is longer
        // than the mirror needs to come within 0.01 %.
        t_ref   = now;
        ramping = EN_A && !held && current > 0.0;
        slope   = ramping ? current / c_total : 0.0;

        // comparator
        if (!EN_A) begin
            cancel();
            CMP = 1'b0;
        end else if (vx >= VR) begin
            if (CMP) cancel();
            else if (!(pending && due_value)) begin     // past VR: a pending rise stands
                schedule(td(ramping ? slope : S10), 1'b1);
                ramp_cross = now + td(ramping ? slope : S10);
            end
        end else if (CMP) begin
            if (!(pending && !due_value)) schedule(td_fall, 1'b0);
        end else if (ramping) begin
            t_x = (VR - vx) * c_total / current;
            schedule(t_x + td(slope), 1'b1);
            if (was_held) ramp_start = now;
            ramp_cross = now + t_x + td(slope);
            node_c     = c_total;
        end else begin
            cancel();
        end
    endtask

    always @(SW or EN_A or PADA or PADB or VR or IREF or bridged) update();

    // after a fall on a running ramp (charge shared away below VR) the rise is scheduled again
    always @(negedge CMP) if (ramping && EN_A) update();
endmodule

// fincat_vernier: real-number model of the vernier ring, its start latch and phase detector.
// The ring's edges need femtoseconds: at K = 64 a picosecond moves K by one.
`timescale 1ns / 1fs
module fincat_vernier (
    input  real       AVDD, AVSS,  // supply, V
    input  wire       EN,
    input  wire       CMP,
    input  wire       KSTART,
    input  wire       STOP,
    input  wire [3:0] TRIM,
    input  wire       CLKV,
    output logic      CLK_S = 1'b0,
    output logic      PH = 1'b0
);
    function automatic real arg(input string name, input real fallback);
        real value;
        if ($value$plusargs({"fincat_", name, "=%g"}, value)) return value;
        return fallback;
    endfunction

    // PARAMETERS
    // Defaults: the vernier's block bench at tt (schematic). The ring's period at each trim,
    // its first period (longer where the start edge is sharper than the ring's own), the
    // start delay from CMP or KSTART to the first CLK_S rising edge; the detector samples
    // CLKV setup before that edge and shows it at PH clock_to_q after it.
    real period [16] = '{12.350e-9, 11.955e-9, 11.557e-9, 11.158e-9, 10.754e-9, 10.357e-9,
                         9.954e-9, 9.546e-9, 9.150e-9, 8.738e-9, 8.328e-9, 7.916e-9,
                         7.505e-9, 7.085e-9, 6.664e-9, 6.238e-9};     // T_S(TRIM), s
    real first_extra = arg("ring_first_extra", 0.0);         // first period less T_S, s
    real start       = arg("ring_start", 2.005e-9);          // s
    real setup       = arg("ph_setup", 0.095e-9);            // s
    real clock_to_q  = arg("ph_cq", 0.15e-9);                // s
    real scale       = 1.0;                                  // period drift that a bench applies

    initial
        for (int i = 0; i < 16; i++)
            period[i] = arg($sformatf("ring_period%0d", i), period[i]);

    function automatic real period_ns(input logic [3:0] trim);
        return scale * period[trim] * 1.0e9;
    endfunction

    // START LATCH
    // STOP is dominant; CMP or KSTART set the latch, which holds after they fall.
    logic running = 1'b0;
    always @(EN or STOP or CMP or KSTART)
        if (!EN || STOP)       running = 1'b0;
        else if (CMP || KSTART) running = 1'b1;

    // RING AND DETECTOR
    // Each edge is checked against the latch before it is given, so STOP leaves no edge after
    // the one in flight.
    logic sample;
    real  half_ns, extra_ns;
    always begin
        wait (running);
        half_ns  = period_ns(TRIM) / 2.0;
        extra_ns = first_extra * 1.0e9;
        #((start - setup) * 1.0e9);
        while (running) begin
            sample = CLKV;
            #(setup * 1.0e9);
            if (!running) break;
            CLK_S = 1'b1;
            #(clock_to_q * 1.0e9) PH = sample;
            #(half_ns - clock_to_q * 1.0e9) CLK_S = 1'b0;
            #(half_ns + extra_ns - setup * 1.0e9);
            extra_ns = 0.0;
        end
        CLK_S = 1'b0;
        wait (!running);
    end
endmodule
