// Bench logic of the model bench's transistor run: the sweep's sequencer without its abort, one code at x = +0.25.
`timescale 1ns / 1ps
`default_nettype none

module fincat_point (
    input  wire [3:0]  din,
    output wire [18:0] dout
);
    fincat_cosim #(.ABORT(1'b0), .FIRST(5)) u_bench (.din(din), .dout(dout));
endmodule

`default_nettype wire
