// Model block checks

`timescale 1ns / 1ps

module model_checks;

    import model_parameters::*;

    real  coil_v;
    real  rail_v;
    real  switch_a;
    logic closed = 1'b0;
    real  peak;
    int   step;

    coil_tank tank (.coil_v(coil_v));
    rail_channel channel (.closed(closed), .rail_v(rail_v), .switch_a(switch_a));

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE given");
        load_parameters(path);

        // Ring the unloaded tank from its steady state for ten coil cycles at a 1 ns step
        tank.set_state(-0.799, 0.0);
        peak = 0.0;
        for (step = 0; step < 80000; step++) begin
            #1;
            tank.advance(1e-9, 0.040, 0.0);
            if (step >= 72000 && coil_v > peak) peak = coil_v;
        end
        $display("tank_peak_v = %.5f", peak);

        // Charge a rail through its closed switch from a coil held at 100 mV for one time constant
        channel.set_voltage(0.0);
        closed = 1'b1;
        #1;
        for (step = 0; step < 1175; step++) begin
            channel.conduct(0.100);
            channel.charge(0.1e-9);
        end
        $display("rail_after_rc_v = %.6f", rail_v);
        $display("ron_at_1p7_ohm = %.4f", ron_ohm(1.7));
        $display("ron_at_2p0_ohm = %.4f", ron_ohm(2.0));
        $display("residual_at_1p66_0p55_ns = %.4f", coil_residual(1.66, 0.55));
        $display("rail_offset_at_1p7_mv = %.4f", rail_offset(1.7));
        $display("rail_late_at_1p7_ns = %.4f", rail_late(1.7));
        $finish;
    end

endmodule
