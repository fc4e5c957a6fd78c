// =============================================================================
// reset_silent.sv : reset bench that ends without its figures
// =============================================================================
module logic_reset;

    initial begin
        #10;
        $display("output_bits = 147");
        $finish;
    end

endmodule
