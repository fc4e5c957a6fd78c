// =============================================================================
// corvid_model.sv : channel model, analog model with the product logic
// =============================================================================
`timescale 1ns / 1ps

module corvid_model #(
    parameter int CELLS = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               en,
    input  logic [3:0]         trim,
    output logic               eoc,
    output logic [CELLS-1:0]   fired,
    output logic [CELLS*8-1:0] code
);

    logic             pwr_en;
    logic             ramp_rst;
    logic [CELLS-1:0] cmp;

    corvid_analog #(.CELLS(CELLS)) analog (
        .pwr_en   (pwr_en),
        .ramp_rst (ramp_rst),
        .trim     (trim),
        .cmp      (cmp)
    );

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

endmodule
