// =============================================================================
// model_run.sv : conversions of the channel model from a list
// =============================================================================
`timescale 1ns / 1ps

// The clock period comes from python/corvid_ramp/channel.py through the
// script that builds this bench; a build without it stops at time 0.
module model_run #(
    parameter real PERIOD = 0.0    // ns
);

    localparam int  CELLS       = 16;
    // settle, run-up, count and the synchroniser, with room to spare
    localparam int  MOST_CYCLES = 600;

    logic               clk;
    logic               rst_n;
    logic               en;
    logic [3:0]         trim;
    logic               eoc;
    logic [CELLS-1:0]   fired;
    logic [CELLS*8-1:0] code;

    initial begin
        if (PERIOD <= 0.0) $fatal(1, "model_run: PERIOD must be given, from channel.py");
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    corvid_model #(.CELLS(CELLS)) model (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .trim  (trim),
        .eoc   (eoc),
        .fired (fired),
        .code  (code)
    );

    // ------------------------------------------------------------ one conversion
    // As in the channel deck: a 20 ns en pulse, then eoc is awaited.
    task automatic convert(int number);
        int cycles = 0;
        en = 1'b1;
        #20;
        en = 1'b0;
        while (eoc && cycles < MOST_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        while (!eoc && cycles < MOST_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (!eoc) $fatal(1, "conversion %0d: no eoc after %0d cycles", number, cycles);
        #1;
        $write("result %0d", number);
        for (int index = 0; index < CELLS; index++) $write(" %02h", code[index*8 +: 8]);
        $write(" %04h\n", fired);
    endtask

    // ------------------------------------------------------------ conversion list
    // Each line: trim code, vramp0 and the sixteen cell levels in volts.
    initial begin
        string parameters;
        string conversions;
        int    file;
        int    fields;
        int    number;
        int    trim_code;
        real   level;

        rst_n = 1'b0;
        en    = 1'b0;
        trim  = 4'd8;

        number = 0;
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("conversions=%s", conversions)) $fatal(1, "no +conversions=FILE");
        model.analog.load_parameters(parameters);
        file = $fopen(conversions, "r");
        if (file == 0) $fatal(1, "%s: cannot open", conversions);

        #5 rst_n = 1'b1;
        #15;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d", trim_code);
            if (fields <= 0) break;
            if (trim_code < 0 || trim_code > 15) $fatal(1, "line %0d: trim code %0d", number, trim_code);
            trim = trim_code[3:0];
            if ($fscanf(file, "%f", level) != 1) $fatal(1, "line %0d: no vramp0", number);
            model.analog.vramp0 = level;
            for (int index = 0; index < CELLS; index++) begin
                if ($fscanf(file, "%f", level) != 1)
                    $fatal(1, "line %0d: no level for index %0d", number, index);
                model.analog.vin[index] = level;
            end
            convert(number);
            number++;
            #20;
        end
        $fclose(file);
        $display("conversions %0d", number);
        $finish;
    end

endmodule
