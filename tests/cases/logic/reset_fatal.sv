// =============================================================================
// reset_fatal.sv : reset bench that stops through $fatal
// =============================================================================
module logic_reset;

    initial begin
        #10;
        $fatal(1, "stopped before the survey");
    end

endmodule
