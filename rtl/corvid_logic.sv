// =============================================================================
// corvid_logic.sv : conversion sequencer, Gray counter and captures
// =============================================================================
module corvid_logic #(
    parameter int CELLS         = 16,
    parameter int SETTLE_CYCLES = 160,
    parameter int RUNUP_CYCLES  = 32
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 en,
    input  logic [CELLS-1:0]     cmp,
    output logic                 pwr_en,
    output logic                 ramp_rst,
    output logic                 eoc,
    output logic [CELLS-1:0]     fired,
    output logic [CELLS*8-1:0]   code
);

    typedef enum logic [1:0] {IDLE, SETTLE, RUNUP, COUNT} phase_t;

    // The settle and run-up lengths are counted by an LFSR, whose next state is
    // one XOR deep, because a binary borrow chain does not close at 800 MHz on
    // the kit's slow corner. A phase loads the state that lies its length less
    // one steps before TERMINAL.
    localparam int LONGEST = SETTLE_CYCLES > RUNUP_CYCLES ? SETTLE_CYCLES : RUNUP_CYCLES;
    localparam int WIDTH   = $clog2(LONGEST + 1) < 3 ? 3 : $clog2(LONGEST + 1);

    if (WIDTH > 16) begin : too_long
        $error("corvid_logic: SETTLE_CYCLES and RUNUP_CYCLES must stay under 65536");
    end

    // maximal-length feedback taps by width
    function automatic logic [15:0] taps_of(input int width);
        case (width)
            3:       return 16'h0006;
            4:       return 16'h000C;
            5:       return 16'h0014;
            6:       return 16'h0030;
            7:       return 16'h0060;
            8:       return 16'h00B8;
            9:       return 16'h0110;
            10:      return 16'h0240;
            11:      return 16'h0500;
            12:      return 16'h0829;
            13:      return 16'h100D;
            14:      return 16'h2015;
            15:      return 16'h6000;
            16:      return 16'hD008;
            default: return 16'h0000;
        endcase
    endfunction

    localparam logic [WIDTH-1:0] TAPS     = WIDTH'(taps_of(WIDTH));
    localparam logic [WIDTH-1:0] TERMINAL = '1;

    function automatic logic [WIDTH-1:0] lfsr_step(input logic [WIDTH-1:0] state);
        return {state[WIDTH-2:0], ^(state & TAPS)};
    endfunction

    function automatic logic [WIDTH-1:0] lfsr_before(input int steps);
        logic [WIDTH-1:0] state;
        state = TERMINAL;
        for (int step = 0; step < steps; step++)
            state = {state[0] ^ ^(state[WIDTH-1:1] & TAPS[WIDTH-2:0]), state[WIDTH-1:1]};
        return state;
    endfunction

    localparam logic [WIDTH-1:0] SETTLE_LOAD = lfsr_before(SETTLE_CYCLES - 1);
    localparam logic [WIDTH-1:0] RUNUP_LOAD  = lfsr_before(RUNUP_CYCLES - 1);
    localparam logic [WIDTH-1:0] BEFORE_LAST = lfsr_before(2);

    phase_t           phase;
    phase_t           phase_next;
    logic [WIDTH-1:0] cycles;
    logic             last_cycle;
    logic             before_last;
    logic [7:0]       count_ahead;
    logic             low_carry;
    logic             ahead_full;
    logic             counting;
    logic [7:0]       gray;
    logic [1:0]       en_sync;
    logic             start;
    logic             runup_load;
    logic             count_clear;
    logic             armed;
    logic             preset;
    logic             clear;

    // en synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_sync <= '0;
        else        en_sync <= {en_sync[0], en};
    end

    // sequencer
    always_comb begin
        phase_next = phase;
        case (phase)
            IDLE:    if (start)      phase_next = SETTLE;
            SETTLE:  if (last_cycle) phase_next = RUNUP;
            RUNUP:   if (last_cycle) phase_next = COUNT;
            COUNT:   if (!counting)  phase_next = IDLE;
            default:                 phase_next = IDLE;
        endcase
    end

    // Terminal states and the load strobes are registered one step ahead, and
    // the counters run free where no phase reads them, so that no compare,
    // carry chain or hold mux lies between two registers. The strobes equal
    // start = rising en && IDLE, runup_load = SETTLE && last_cycle and
    // count_clear = RUNUP && last_cycle. count_ahead is the count plus one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            runup_load  <= 1'b0;
            count_clear <= 1'b0;
            phase       <= IDLE;
            pwr_en      <= 1'b0;
            ramp_rst    <= 1'b1;
            cycles      <= TERMINAL;
            last_cycle  <= 1'b1;
            before_last <= 1'b0;
            count_ahead <= 8'd1;
            low_carry   <= 1'b0;
            ahead_full  <= 1'b0;
            counting    <= 1'b0;
            eoc         <= 1'b0;
        end else begin
            start       <= en_sync[0] && !en_sync[1] && phase_next == IDLE;
            runup_load  <= (start && SETTLE_CYCLES == 1)
                        || (phase == SETTLE && !last_cycle && before_last);
            count_clear <= (runup_load && RUNUP_CYCLES == 1)
                        || (phase == RUNUP && !last_cycle && before_last);

            phase    <= phase_next;
            pwr_en   <= phase_next != IDLE;
            ramp_rst <= phase_next == IDLE || phase_next == SETTLE;

            if (start) begin
                cycles      <= SETTLE_LOAD;
                last_cycle  <= SETTLE_CYCLES == 1;
                before_last <= SETTLE_CYCLES == 2;
            end else if (runup_load) begin
                cycles      <= RUNUP_LOAD;
                last_cycle  <= RUNUP_CYCLES == 1;
                before_last <= RUNUP_CYCLES == 2;
            end else begin
                cycles      <= lfsr_step(cycles);
                last_cycle  <= before_last;
                before_last <= cycles == BEFORE_LAST;
            end

            if (count_clear) begin
                count_ahead <= 8'd1;
                low_carry   <= 1'b0;
                ahead_full  <= 1'b0;
            end else begin
                count_ahead[3:0] <= count_ahead[3:0] + 1'b1;
                if (low_carry) count_ahead[7:4] <= count_ahead[7:4] + 1'b1;
                low_carry  <= count_ahead[3:0] == 4'hE;
                ahead_full <= count_ahead == 8'hFE;
            end
            counting <= count_clear || (counting && !ahead_full);

            // eoc stays high through idle until the next accepted en, so a
            // short trigger pulse still leaves a level that a slow receiver
            // can poll
            if (start) eoc <= 1'b0;
            else if (phase == COUNT && !counting) eoc <= 1'b1;
        end
    end

    // registered Gray bus, so the captures never see a decoding glitch. Its
    // top bit travels inverted, so that the captures' preset word 8'h80 is a
    // clear of every bit: the kit has no flip-flop with a set alone, and a set
    // built from a clear flip-flop would put an extra gate in that bit's path.
    localparam logic [7:0] FLIPPED = 8'h80;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray   <= '0;
            armed  <= 1'b0;
            preset <= 1'b0;
        end else begin
            gray   <= (counting ? gray_of(count_ahead) : 8'h00) ^ FLIPPED;
            armed  <= count_clear || counting;
            preset <= phase == RUNUP && !last_cycle && !before_last;
        end
    end

    function automatic logic [7:0] gray_of(input logic [7:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // One clear net for the captures, because synthesis front ends accept a
    // single asynchronous load per register
    assign clear = !rst_n || preset;

    // captures: first rising edge of cmp & armed takes the Gray bus. A
    // comparator already high when armed rises captures Gray 0 at that edge.
    for (genvar index = 0; index < CELLS; index++) begin : capture
        logic       strobe;
        logic [7:0] held;
        logic       hit;

        assign strobe = cmp[index] & armed;

        always_ff @(posedge strobe or posedge clear) begin
            if (clear) begin
                held <= 8'h00;
                hit  <= 1'b0;
            end else if (!hit) begin
                held <= gray;
                hit  <= 1'b1;
            end
        end

        assign code[index*8 +: 8] = held ^ FLIPPED;
        assign fired[index]       = hit;
    end

endmodule
