// Multi-rail rectifier model

`timescale 1ns / 1ps

module rectifier_model (
    input logic clk,
    input logic rst_n
);

    import model_parameters::*;

    real  step_ns = 1.0;
    int   trim = 4;
    real  emf_peak_v = 0.040;

    real  coil_v;
    real  load_a;
    real  rail_v [1:5];
    real  switch_a [1:5];
    real  tap_v [1:5];
    real  watched_rail_v = 0.0;
    real  watched_tap_v = 0.0;
    int   watched_index = 0;
    logic [4:0] previous_watch = 5'bxxxxx;
    bit   watch_several = 0;

    logic fire;
    logic stop;
    logic [4:0] low;
    logic [4:0] watch;
    logic charge;
    logic [4:0] closed;

    // Read the parameters and settings before anything runs
    initial begin
        string path;
        int index;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE given");
        load_parameters(path);
        if ($value$plusargs("step_ns=%f", step_ns) && step_ns <= 0.0) $fatal(1, "+step_ns must be positive");
        if ($value$plusargs("trim=%d", trim) && (trim < 0 || trim > 7)) $fatal(1, "+trim must be 0 to 7");
        if ($value$plusargs("emf_peak_v=%f", emf_peak_v) && emf_peak_v <= 0.0) $fatal(1, "+emf_peak_v must be positive");
        for (index = 1; index <= 5; index++) tap_v[index] = tap_volts(trim, index);
    end

    // Tank, rails and comparators
    coil_tank tank (.coil_v(coil_v));

    for (genvar k = 1; k <= 5; k++) begin : rails
        rail_channel channel (.closed(closed[k-1]), .rail_v(rail_v[k]), .switch_a(switch_a[k]));
        strongarm_model strongarm (.clk(clk), .rail_v(rail_v[k]), .tap_v(tap_v[k]), .low(low[k-1]));
        switch_driver_model driver (
            .watched(watch[k-1]), .charge(charge), .rst_n(rst_n), .fire(fire), .stop(stop),
            .closed(closed[k-1])
        );
    end

    slope_comparator_model #(.CoilInstance(1'b1)) coil_comparator (.out(fire));
    slope_comparator_model #(.CoilInstance(1'b0)) rail_comparator (.out(stop));

    // Integrate at a fixed step: switch currents from the present state, then the tank and
    // the rails, then the comparators on the new voltages
    always begin
        #(step_ns);
        rails[1].channel.conduct(coil_v);
        rails[2].channel.conduct(coil_v);
        rails[3].channel.conduct(coil_v);
        rails[4].channel.conduct(coil_v);
        rails[5].channel.conduct(coil_v);
        load_a = switch_a[1] + switch_a[2] + switch_a[3] + switch_a[4] + switch_a[5];

        tank.advance(step_ns * 1e-9, emf_peak_v, load_a);
        rails[1].channel.charge(step_ns * 1e-9);
        rails[2].channel.charge(step_ns * 1e-9);
        rails[3].channel.charge(step_ns * 1e-9);
        rails[4].channel.charge(step_ns * 1e-9);
        rails[5].channel.charge(step_ns * 1e-9);

        select_rail();
        coil_comparator.evaluate(step_ns, coil_v, watched_rail_v);
        rail_comparator.evaluate(step_ns, watched_rail_v, watched_tap_v);
    end

    // Pass the watched rail and its tap through the muxes. With no select the mux output
    // floats and holds its last level, and with several the selected inputs are shorted.
    task select_rail();
        int  index;
        int  count;
        real rail_sum;
        real tap_sum;
        if (watch !== previous_watch || watch_several) begin
            count = 0;
            rail_sum = 0.0;
            tap_sum = 0.0;
            for (index = 1; index <= 5; index++) begin
                if (watch[index-1] === 1'b1) begin
                    count++;
                    rail_sum += rail_v[index];
                    tap_sum += tap_v[index];
                    watched_index = index;
                end
            end
            watch_several = count > 1;
            if (count == 0) watched_index = 0;
            if (count > 1) begin
                watched_rail_v = rail_sum / count;
                watched_tap_v = tap_sum / count;
            end
            previous_watch = watch;
        end
        if (watched_index != 0 && !watch_several) begin
            watched_rail_v = rail_v[watched_index];
            watched_tap_v = tap_v[watched_index];
        end
    endtask

    // Rail selection logic
    rail_select logic_core (.clk(clk), .rst_n(rst_n), .fire(fire), .low(low), .watch(watch), .charge(charge));

    task automatic set_rail(int rail, real volts);
        case (rail)
            1: rails[1].channel.set_voltage(volts);
            2: rails[2].channel.set_voltage(volts);
            3: rails[3].channel.set_voltage(volts);
            4: rails[4].channel.set_voltage(volts);
            5: rails[5].channel.set_voltage(volts);
            default: $fatal(1, "no rail %0d", rail);
        endcase
    endtask

    task automatic drop_coil();
        emf_peak_v = 0.0;
        tank.set_state(0.0, 0.0);
    endtask

endmodule
