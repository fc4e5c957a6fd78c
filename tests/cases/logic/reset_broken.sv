// =============================================================================
// reset_broken.sv : reset bench that does not compile
// =============================================================================
module logic_reset;

    logic rst_n

    initial $finish;

endmodule
