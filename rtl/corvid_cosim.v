// =============================================================================
// corvid_cosim.v : d_cosim wrapper of corvid_logic
// =============================================================================
// The d_cosim shim built by Verilator takes ports of up to 31 bits and lists
// each one MSB first, so the pins are packed into 30-bit words here and the
// instance in spice/corvid_ramp.spice lists them in the order of `pins_in`
// and `pins_out` below (index 0 first).
// The wake-up bench builds it with +define+CORVID_SETTLE_CYCLES=1200, because
// ngspice's vlnggen takes no -G option.
`ifndef CORVID_SETTLE_CYCLES
`define CORVID_SETTLE_CYCLES 160
`endif

module corvid_cosim #(
    parameter SETTLE_CYCLES = `CORVID_SETTLE_CYCLES
) (
    input  wire [18:0] din,
    output wire [29:0] dout_a,
    output wire [29:0] dout_b,
    output wire [29:0] dout_c,
    output wire [29:0] dout_d,
    output wire [29:0] dout_e
);
    wire [18:0]  pins_in;
    wire [149:0] pins_out;
    wire [15:0]  fired;
    wire [127:0] code;
    wire         pwr_en;
    wire         ramp_rst;
    wire         eoc;

    // pins_in: clk rst_n en cmp0 .. cmp15
    genvar index;
    for (index = 0; index < 19; index = index + 1) begin : unpack
        assign pins_in[index] = din[18 - index];
    end

    corvid_logic #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) logic_core (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .en       (pins_in[2]),
        .cmp      (pins_in[18:3]),
        .pwr_en   (pwr_en),
        .ramp_rst (ramp_rst),
        .eoc      (eoc),
        .fired    (fired),
        .code     (code)
    );

    // pins_out: pwr_en ramp_rst eoc fired0 .. fired15, then code0[0] .. code0[7],
    // code1[0] .. code15[7], then three spare zeros
    assign pins_out = {3'b000, code, fired, eoc, ramp_rst, pwr_en};

    for (index = 0; index < 30; index = index + 1) begin : pack
        assign dout_a[29 - index] = pins_out[index];
        assign dout_b[29 - index] = pins_out[30 + index];
        assign dout_c[29 - index] = pins_out[60 + index];
        assign dout_d[29 - index] = pins_out[90 + index];
        assign dout_e[29 - index] = pins_out[120 + index];
    end
endmodule
