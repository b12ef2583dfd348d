// Switch driver

`timescale 1ns / 1ps

module switch_driver_model (
    input  logic watched,
    input  logic charge,
    input  logic rst_n,
    input  logic fire,
    input  logic stop,
    output logic closed
);

    import model_parameters::*;

    logic enabled;
    logic armed = 1'b0;
    logic gate = 1'b0;

    initial closed = 1'b0;

    assign enabled = watched === 1'b1 && charge === 1'b1 && rst_n === 1'b1;

    // Arm while watched and charging with fire low
    always @(enabled or fire) begin
        if (!enabled) begin
            armed = 1'b0;
            gate = 1'b0;
        end else if (fire === 1'b0) begin
            armed = 1'b1;
        end
    end

    // Close on the rising edge of fire unless the rail is already at its tap
    always @(posedge fire) begin
        if (armed && enabled && stop !== 1'b1) gate = 1'b1;
        armed = 1'b0;
    end

    // Open on stop or on the falling edge of fire, whichever comes first
    always @(negedge fire or posedge stop) gate = 1'b0;

    // Drive the switch gate after the driver's delay
    always @(gate) begin
        closed <= #(gate ? driver_on_ns : driver_off_ns) gate;
    end

endmodule
