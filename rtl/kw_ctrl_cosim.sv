// =============================================================================
// kw_ctrl_cosim.sv  --  kw_ctrl with one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim maps ports by order, so the controller sees exactly one
// input vector and one output vector here.
module kw_ctrl_cosim (
    input  logic [5:0]  inputs,   // clk rst_n cmp1 cmp2 dem_step comp_off
    output logic [21:0] outputs   // cal trim1 trim2 comp_en phase_sel range dem_phase ready
);

    kw_ctrl controller (
        .clk      (inputs[5]),
        .rst_n    (inputs[4]),
        .cmp1     (inputs[3]),
        .cmp2     (inputs[2]),
        .dem_step (inputs[1]),
        .comp_off (inputs[0]),
        .cal      (outputs[21]),
        .trim1    (outputs[20:16]),
        .trim2    (outputs[15:11]),
        .comp_en  (outputs[10:8]),
        .phase_sel(outputs[7:5]),
        .range    (outputs[4:3]),
        .dem_phase(outputs[2:1]),
        .ready    (outputs[0])
    );

endmodule
