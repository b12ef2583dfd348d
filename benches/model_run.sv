// Rectifier model run

`timescale 1ns / 1ps

module model_run;

    localparam real CoilPeriodNs = 8000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    int   cycles = 12;
    string start = "below_taps";
    string records_path;
    int   records;

    rectifier_model dut (.clk(clk), .rst_n(rst_n));

    // Clock with rising edges at 0.25 us and every microsecond after
    initial begin
        #250;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // Release reset after the first microsecond, as the transistor benches do
    initial #1005 rst_n = 1'b1;

    // Start the tank at its negative peak, -0.7299 V at the 40 mV EMF and in proportion to the
    // EMF as in the transistor benches' start pulse, and the rails where the run asks
    initial begin
        int rail;
        if (!$value$plusargs("records=%s", records_path)) $fatal(1, "no +records=FILE given");
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("start=%s", start));
        if (cycles < 1) $fatal(1, "+cycles must be positive");
        records = $fopen(records_path, "w");
        if (records == 0) $fatal(1, "cannot write %s", records_path);
        $fdisplay(records, "# cycle, rail minus tap low and high (mV, rails 1 to 5), rail mean above VMID (mV, rails 1 to 5),");
        $fdisplay(records, "# energy into the rails and out of the coil (nJ)");

        #0;
        dut.tank.set_state(-0.7299 * dut.emf_peak_v / 0.040, 0.0);
        if (start != "below_taps" && start != "vmid") $fatal(1, "+start must be below_taps or vmid");
        for (rail = 1; rail <= 5; rail++) begin
            dut.set_rail(rail, start == "vmid" ? 0.0 : dut.tap_v[rail] - 0.030);
        end
    end

    // Write each coil cycle's extremes, means and energies, a quarter step after its end
    initial begin
        int  cycle;
        int  rail;
        real rail_energy_j;
        #0;
        for (cycle = 1; cycle <= cycles; cycle++) begin
            clear_statistics();
            #(cycle * CoilPeriodNs + dut.step_ns / 4.0 - $realtime);
            $fwrite(records, "%0d", cycle);
            $fwrite(records, " %.3f %.3f %.3f %.3f %.3f",
                    (dut.rails[1].channel.lowest_v - dut.tap_v[1]) * 1e3, (dut.rails[2].channel.lowest_v - dut.tap_v[2]) * 1e3,
                    (dut.rails[3].channel.lowest_v - dut.tap_v[3]) * 1e3, (dut.rails[4].channel.lowest_v - dut.tap_v[4]) * 1e3,
                    (dut.rails[5].channel.lowest_v - dut.tap_v[5]) * 1e3);
            $fwrite(records, " %.3f %.3f %.3f %.3f %.3f",
                    (dut.rails[1].channel.highest_v - dut.tap_v[1]) * 1e3, (dut.rails[2].channel.highest_v - dut.tap_v[2]) * 1e3,
                    (dut.rails[3].channel.highest_v - dut.tap_v[3]) * 1e3, (dut.rails[4].channel.highest_v - dut.tap_v[4]) * 1e3,
                    (dut.rails[5].channel.highest_v - dut.tap_v[5]) * 1e3);
            $fwrite(records, " %.3f %.3f %.3f %.3f %.3f",
                    dut.rails[1].channel.voltage_sum / dut.rails[1].channel.samples * 1e3,
                    dut.rails[2].channel.voltage_sum / dut.rails[2].channel.samples * 1e3,
                    dut.rails[3].channel.voltage_sum / dut.rails[3].channel.samples * 1e3,
                    dut.rails[4].channel.voltage_sum / dut.rails[4].channel.samples * 1e3,
                    dut.rails[5].channel.voltage_sum / dut.rails[5].channel.samples * 1e3);
            rail_energy_j = dut.rails[1].channel.energy_j + dut.rails[2].channel.energy_j + dut.rails[3].channel.energy_j
                          + dut.rails[4].channel.energy_j + dut.rails[5].channel.energy_j;
            $fwrite(records, " %.6f %.6f\n", rail_energy_j * 1e9, dut.tank.delivered_j * 1e9);
        end
        $fclose(records);
        $finish;
    end

    // Clear every block's statistics for a new coil cycle
    task automatic clear_statistics();
        dut.rails[1].channel.clear_statistics();
        dut.rails[2].channel.clear_statistics();
        dut.rails[3].channel.clear_statistics();
        dut.rails[4].channel.clear_statistics();
        dut.rails[5].channel.clear_statistics();
        dut.tank.delivered_j = 0.0;
    endtask

endmodule
