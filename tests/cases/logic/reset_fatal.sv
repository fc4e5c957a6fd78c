// =============================================================================
// reset_fatal.sv : reset bench that stops through $fatal
// =============================================================================
// takes the clock period as the bench does
module logic_reset #(
    parameter real PERIOD = 0.0
);

    initial begin
        #10;
        $fatal(1, "stopped before the survey");
    end

endmodule
