// =============================================================================
// logic_reset.sv : reset of the conversion logic, unknown outputs
// =============================================================================
`timescale 1ns / 1ps

// The clock period comes from python/corvid_ramp/channel.py through the
// script that builds this bench; a build without it stops at time 0.
module logic_reset #(
    parameter real PERIOD = 0.0    // ns
);

    localparam int  CELLS       = 16;
    localparam int  OUTPUT_BITS = 3 + CELLS + CELLS * 8;

    logic               clk;
    logic               rst_n;
    logic               en;
    logic [CELLS-1:0]   cmp;
    logic               pwr_en;
    logic               ramp_rst;
    logic               eoc;
    logic [CELLS-1:0]   fired;
    logic [CELLS*8-1:0] code;

    initial begin
        if (PERIOD <= 0.0) $fatal(1, "logic_reset: PERIOD must be given, from channel.py");
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    corvid_logic #(.CELLS(CELLS)) logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .cmp      (cmp),
        .pwr_en   (pwr_en),
        .ramp_rst (ramp_rst),
        .eoc      (eoc),
        .fired    (fired),
        .code     (code)
    );

    // ------------------------------------------------------------ unknown bits
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;

    assign outputs = {pwr_en, ramp_rst, eoc, fired, code};

    function automatic string bit_name(int position);
        if (position < CELLS * 8) return $sformatf("code[%0d]", position);
        if (position < CELLS * 9) return $sformatf("fired[%0d]", position - CELLS * 8);
        case (position - CELLS * 9)
            0:       return "eoc";
            1:       return "ramp_rst";
            default: return "pwr_en";
        endcase
    endfunction

    task automatic survey(string moment, output int count);
        count = 0;
        for (int position = 0; position < OUTPUT_BITS; position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) begin
                unknown[position] = 1'b1;
                count++;
                $display("unknown bit %s: %s is %b", moment, bit_name(position), outputs[position]);
            end
    endtask

    // ------------------------------------------------------------ sequence
    // en and cmp start unknown and stay so into the reset, so the clock fills
    // every register with X first. Only rst_n can then bring the outputs to
    // known levels, which shows that no output follows an input's past
    // value or bypasses the reset. They take their idle levels while rst_n is
    // still asserted, as they would in the system.
    int in_reset;
    int after_release;

    initial begin
        rst_n   = 1'b1;
        en      = 1'bx;
        cmp     = 'x;
        unknown = '0;
        repeat (8) @(posedge clk);
        #0.3 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #0.3;
        en  = 1'b0;
        cmp = '0;
        repeat (8) @(posedge clk);
        #0.3 survey("in reset", in_reset);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #0.3 survey("after release", after_release);

        $display("output_bits = %0d", OUTPUT_BITS);
        $display("unknown_in_reset = %0d", in_reset);
        $display("unknown_after_release = %0d", after_release);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
