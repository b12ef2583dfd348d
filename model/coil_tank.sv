// Coil tank

`timescale 1ns / 1ps

module coil_tank (
    output real coil_v
);

    // Bench coil: 58 uH and 2.28 ohm (Q = 20), tuned to 125 kHz by 27.95 nF
    localparam real Inductance = 58e-6;
    localparam real Resistance = 2.28;
    localparam real Capacitance = 27.95e-9;
    localparam real Frequency = 125e3;
    localparam real Pi = 3.141592653589793;

    real winding_a = 0.0;
    real voltage = 0.0;
    real emf_v;
    real delivered_j = 0.0;

    assign coil_v = voltage;

    // Advance the winding current, then the tuning capacitor with the new current. Taking
    // the capacitor from the new current keeps the lossless part from gaining energy.
    task advance(input real step_s, input real emf_peak_v, input real load_a);
        emf_v = emf_peak_v * $sin(2.0 * Pi * Frequency * $realtime * 1e-9);
        winding_a = winding_a + step_s / Inductance * (emf_v - Resistance * winding_a - voltage);
        delivered_j = delivered_j + voltage * load_a * step_s;
        voltage = voltage + step_s / Capacitance * (winding_a - load_a);
    endtask

    task set_state(input real volts, input real amps);
        voltage = volts;
        winding_a = amps;
    endtask

endmodule
