// Co-simulation shell of titrim_ctrl for ngspice d_cosim.
// ngspice's Icarus bridge garbles ports wider than 32 bits, so the thermometer lines leave in four
// 32-bit words (the top bit of therm_3 is unused and held low).

`timescale 1ns/1ps

module titrim_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic [1:0]  win_sel,
    input  logic        load_en,
    input  logic [6:0]  load_code,
    input  logic        det_bit,
    input  logic        d_hi,
    input  logic        d_lo,
    input  logic        ovr,
    output logic        pn,
    output logic        win_start,
    output logic [6:0]  trim_code,
    output logic [31:0] therm_3,
    output logic [31:0] therm_2,
    output logic [31:0] therm_1,
    output logic [31:0] therm_0
);

    logic [126:0] therm;

    titrim_ctrl ctrl (
        .clk, .rst_n, .cal_en, .win_sel, .load_en, .load_code, .det_bit, .d_hi, .d_lo, .ovr,
        .pn, .win_start, .trim_code, .therm
    );

    assign {therm_3, therm_2, therm_1, therm_0} = {1'b0, therm};

endmodule
