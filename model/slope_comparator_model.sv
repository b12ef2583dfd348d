// Slope-compensated comparator

`timescale 1ns / 1ps

module slope_comparator_model #(
    parameter bit CoilInstance = 1'b1
) (
    output logic out
);

    import model_parameters::*;

    real  previous_ac = 0.0;
    real  slope_v_per_us = 0.0;
    real  predicted_slope = 0.0;
    real  magnitude;
    real  looked_up_dc = -1.0;
    real  looked_up_slope = -1.0;
    real  offset_v = 0.0;
    real  late_ns = 0.0;
    real  lead_ns = 0.0;
    real  margin_v;
    real  previous_margin_v = 0.0;
    real  fraction;
    logic decision = 1'b0;

    initial out = 1'b0;

    task evaluate(input real step_ns, input real ac_v, input real dc_v);
        // Build the predicted slope up through the front end's lag, so a ramp that starts
        // just below the trip point is caught late
        slope_v_per_us = (ac_v - previous_ac) / step_ns * 1e3;
        previous_ac = ac_v;
        if (comparator_lag_ns > 0.0)
            predicted_slope += (slope_v_per_us - predicted_slope) * (1.0 - $exp(-step_ns / comparator_lag_ns));
        else
            predicted_slope = slope_v_per_us;

        // Take the offset and lateness at this common mode and slope, again only when they
        // have moved, because each lookup is slow in Icarus
        magnitude = slope_v_per_us < 0.0 ? -slope_v_per_us : slope_v_per_us;
        if (dc_v != looked_up_dc || (CoilInstance && (magnitude - looked_up_slope > 0.01 || looked_up_slope - magnitude > 0.01))) begin
            looked_up_dc = dc_v;
            looked_up_slope = magnitude;
            if (CoilInstance) begin
                offset_v = 0.0;
                late_ns = coil_residual(Vmid + dc_v, magnitude);
            end else begin
                offset_v = rail_offset(Vmid + dc_v) * 1e-3;
                late_ns = rail_late(Vmid + dc_v);
            end
            lead_ns = comparator_lead_ns > step_ns - late_ns ? comparator_lead_ns : step_ns - late_ns;
        end

        // Predict the input a lead ahead and send the decision out after the amplifier's
        // delay, counted from the crossing found between this step and the last. On a long
        // straight ramp only the measured lateness sets the timing.
        margin_v = ac_v + lead_ns * 1e-3 * predicted_slope - dc_v - offset_v;
        if ((margin_v > 0.0) != decision) begin
            decision = ~decision;
            fraction = margin_v / (margin_v - previous_margin_v);
            if (fraction < 0.0 || fraction > 1.0) fraction = 0.0;
            out <= #(lead_ns + late_ns - fraction * step_ns) decision;
        end
        previous_margin_v = margin_v;
    endtask

endmodule
