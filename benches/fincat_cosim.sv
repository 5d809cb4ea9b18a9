// Bench logic of the whole-circuit decks in today's mode: the bench logic with the vernier idle.
`timescale 1ns / 1ps
`default_nettype none

module fincat_cosim #(
    parameter bit ABORT = 1'b1,
    parameter int FIRST = 0,
    parameter int SCHEDULE = 0
) (
    input  wire [3:0]  din,   // clk rst_n en cmp
    output wire [18:0] dout   // sw[9:0] en_a en_cmd n_a[2:0] n_b[2:0] valid
);
    wire [26:0] all_out;

    fincat_bench_logic #(.ABORT(ABORT), .FIRST(FIRST), .SCHEDULE(SCHEDULE)) u_logic (
        .din({din, 2'b00}), .dout(all_out)
    );
    assign dout = all_out[26:8];
endmodule

`default_nettype wire
