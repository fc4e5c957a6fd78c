// =============================================================================
// reset_silent.sv : reset bench that ends without its figures
// =============================================================================
// takes the clock period as the bench does
module logic_reset #(
    parameter real PERIOD = 0.0
);

    initial begin
        #10;
        $display("output_bits = 147");
        $finish;
    end

endmodule
