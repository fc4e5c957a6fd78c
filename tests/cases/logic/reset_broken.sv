// =============================================================================
// reset_broken.sv : reset bench that does not compile
// =============================================================================
// takes the clock period as the bench does
module logic_reset #(
    parameter real PERIOD = 0.0
);

    logic rst_n

    initial $finish;

endmodule
