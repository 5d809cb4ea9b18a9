// Bench logic of the vernier sweep deck: the sweep's sequencer with the controller in vernier mode.
`timescale 1ns / 1ps
`default_nettype none

module fincat_ver (
    input  wire [5:0]  din,   // clk rst_n en cmp clk_s ph
    output wire [26:0] dout   // sw[9:0] en_a en_cmd n_a[2:0] n_b[2:0] valid ver_en stop kstart trim[3:0] clkv
);
    fincat_bench_logic #(.VER(1'b1)) u_logic (.din(din), .dout(dout));
endmodule

`default_nettype wire
