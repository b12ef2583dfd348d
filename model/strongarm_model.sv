// StrongARM rail comparator

`timescale 1ns / 1ps

module strongarm_model (
    input  logic clk,
    input  real  rail_v,
    input  real  tap_v,
    output logic low
);

    import model_parameters::*;

    logic decision;

    // Decide at each rising clock and latch after the decision delay
    always @(posedge clk) begin
        decision = (rail_v - tap_v) * 1e3 < strongarm_offset_mv ? strongarm_low_below[0] : strongarm_low_above[0];
        low <= #(strongarm_delay_ns) decision;
    end

endmodule
