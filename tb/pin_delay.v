// One instance input pin's delay in the block benches (avlatch.fabric.delays draws D).
`timescale 1ns / 1ps
module avlatch_pin_delay (X, A);
    parameter real D = 0.0;   // ns
    output reg X;
    input      A;

    // A nonblocking assignment with an intra-assignment delay is a transport delay: every edge
    // arrives, as on a wire, where a continuous assignment would swallow a pulse shorter than D.
    // The first assignment runs before the first wait, so a value set at time 0 is not missed.
    always begin
        X <= #(D) A;
        @(A);
    end
endmodule
