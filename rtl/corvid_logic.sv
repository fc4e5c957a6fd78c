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

    localparam int WIDTH = $clog2(SETTLE_CYCLES > RUNUP_CYCLES ? SETTLE_CYCLES : RUNUP_CYCLES);

    phase_t      phase;
    logic [WIDTH-1:0] cycles;
    logic [7:0]  count;
    logic [7:0]  gray;
    logic [1:0]  en_sync;
    logic        en_last;
    logic        start;
    logic        armed;
    logic        preset;

    // en synchroniser and rising-edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= '0;
            en_last <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], en};
            en_last <= en_sync[1];
        end
    end

    assign start = en_sync[1] && !en_last && phase == IDLE;

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            cycles <= '0;
            count  <= '0;
            eoc    <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    phase  <= SETTLE;
                    cycles <= WIDTH'(SETTLE_CYCLES - 1);
                    eoc    <= 1'b0;
                end
                SETTLE: if (cycles == 0) begin
                    phase  <= RUNUP;
                    cycles <= WIDTH'(RUNUP_CYCLES - 1);
                end else begin
                    cycles <= cycles - 1'b1;
                end
                RUNUP: if (cycles == 0) begin
                    phase <= COUNT;
                    count <= '0;
                end else begin
                    cycles <= cycles - 1'b1;
                end
                COUNT: if (count == 8'hFF) begin
                    phase <= IDLE;
                    eoc   <= 1'b1;
                end else begin
                    count <= count + 1'b1;
                end
                default: phase <= IDLE;
            endcase
        end
    end

    // eoc stays high through idle until the next accepted en, so a short
    // trigger pulse still leaves a level that a slow receiver can poll
    assign pwr_en   = phase != IDLE;
    assign ramp_rst = phase == IDLE || phase == SETTLE;

    // registered Gray bus, so the captures never see a decoding glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray   <= '0;
            armed  <= 1'b0;
            preset <= 1'b0;
        end else begin
            gray   <= (phase == COUNT && count != 8'hFF) ? gray_of(count + 1'b1) : 8'h00;
            armed  <= (phase == RUNUP && cycles == 0) || (phase == COUNT && count != 8'hFF);
            preset <= phase == RUNUP && cycles > 1;
        end
    end

    function automatic logic [7:0] gray_of(input logic [7:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // captures: first rising edge of cmp & armed takes the Gray bus. A
    // comparator already high when armed rises captures Gray 0 at that edge.
    for (genvar index = 0; index < CELLS; index++) begin : capture
        logic       strobe;
        logic [7:0] held;
        logic       hit;

        assign strobe = cmp[index] & armed;

        always_ff @(posedge strobe or posedge preset or negedge rst_n) begin
            if (!rst_n || preset) begin
                held <= 8'h80;
                hit  <= 1'b0;
            end else if (!hit) begin
                held <= gray;
                hit  <= 1'b1;
            end
        end

        assign code[index*8 +: 8] = held;
        assign fired[index]       = hit;
    end

endmodule
