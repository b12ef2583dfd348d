// Rail switch and rail

`timescale 1ns / 1ps

module rail_channel (
    input  logic closed,
    output real  rail_v,
    output real  switch_a
);

    import model_parameters::*;

    // Off-chip 47 nF and 20 uA sink to VMID
    localparam real Capacitance = 47e-9;
    localparam real SinkCurrent = 20e-6;

    real voltage = 0.0;
    real current = 0.0;
    real ron = 1.0;
    real ron_voltage = -1.0;

    // Statistics since the last clear, read by a bench
    real lowest_v;
    real highest_v;
    real voltage_sum;
    int  samples;
    real energy_j;

    assign rail_v = voltage;
    assign switch_a = current;

    // Conduct through the switch's on-resistance at this rail's voltage. The table is read
    // again only when the rail has moved by 0.5 mV, because each lookup is slow in Icarus.
    task conduct(input real coil_v);
        if (closed === 1'b1) begin
            if (voltage - ron_voltage > 0.5e-3 || ron_voltage - voltage > 0.5e-3) begin
                ron = ron_ohm(Vmid + voltage);
                ron_voltage = voltage;
            end
            current = (coil_v - voltage) / ron;
        end else begin
            current = 0.0;
        end
    endtask

    // Charge the rail capacitor against its sink
    task charge(input real step_s);
        energy_j = energy_j + voltage * current * step_s;
        voltage = voltage + step_s / Capacitance * (current - SinkCurrent);
        if (voltage < lowest_v) lowest_v = voltage;
        if (voltage > highest_v) highest_v = voltage;
        voltage_sum = voltage_sum + voltage;
        samples = samples + 1;
    endtask

    task set_voltage(input real volts);
        voltage = volts;
    endtask

    task clear_statistics();
        lowest_v = voltage;
        highest_v = voltage;
        voltage_sum = 0.0;
        samples = 0;
        energy_j = 0.0;
    endtask

    initial clear_statistics();

endmodule
