// Rail selection behind d_cosim

`timescale 1ns / 1ps

// Bundle the ports into one input and one output vector, because the shim maps ports by
// position. The reset arrives inverted, so that a reset held from time zero still gives the
// flip-flops a falling edge of rst_n on the first step.
module rail_select_cosim (
    input  logic [7:0] inputs,
    output logic [5:0] outputs
);

    logic       clk;
    logic       reset;
    logic       fire;
    logic [4:0] low;
    logic [4:0] watch;
    logic       charge;

    assign {clk, reset, fire, low} = inputs;
    assign outputs = {watch, charge};

    rail_select logic_core (
        .clk(clk),
        .rst_n(~reset),
        .fire(fire),
        .low(low),
        .watch(watch),
        .charge(charge)
    );

endmodule
