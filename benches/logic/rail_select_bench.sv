// Rail selection bench around the model

`timescale 1ns / 1ps

module rail_select_bench;

    localparam real ClockPeriodNs = 1000.0;
    localparam real CoilPeriodNs = 8000.0;
    localparam int  WatchdogClocks = 16;
    localparam int  LoadClocks = 3;
    localparam int  RecoveryClocks = 8;
    localparam int  ReportedFailures = 40;
    localparam real StartBelowTapV = 0.030;
    localparam real FullEmfV = 0.040;
    localparam real FullTankV = 0.73;
    localparam real WeakEmfV = 0.015;
    localparam real WeakTankV = 0.29;
    localparam real HeldRail5V = 0.315;

    logic clk = 1'b0;
    logic rst_n;

    int failures = 0;
    int checked_cycles = 0;

    rectifier_model model (.clk(clk), .rst_n(rst_n));

    // Clock with rising edges at 0.25 us and every microsecond after
    initial begin
        #250;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // Count a failure and report the first ones
    task automatic fail(string message);
        failures++;
        if (failures <= ReportedFailures) $display("FAIL at %0.3f us: %s", $realtime / 1e3, message);
        if (failures == ReportedFailures) $display("further failures are counted but not listed");
    endtask

    function automatic bit one_hot(logic [4:0] bits);
        return bits === 5'b00001 || bits === 5'b00010 || bits === 5'b00100 || bits === 5'b01000 || bits === 5'b10000;
    endfunction

    // Name the rail of a one-hot watch, or 0
    function automatic int rail_of(logic [4:0] bits);
        for (int rail = 1; rail <= 5; rail++) begin
            if (bits === 5'b00001 << (rail - 1)) return rail;
        end
        return 0;
    endfunction

    function automatic int bits_set(logic [4:0] bits);
        int count = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++) count += (bits[bit_index] === 1'b1);
        return count;
    endfunction

    // Watch every input change and every switch closure
    real fire_changed_ns = -1.0;
    real low_changed_ns = -1.0;
    real fell_ns = -1.0;
    real edge_ns = -1.0;
    logic [4:0] closed_before = 5'b00000;
    int closures [1:5];
    int all_closures = 0;
    real coil_peak_v = 0.0;
    bit injecting = 1'b0;

    always @(model.fire) begin
        fire_changed_ns = $realtime;
        if (model.fire === 1'b0) fell_ns = $realtime;
    end

    always @(model.low) low_changed_ns = $realtime;

    always @(model.closed) begin
        for (int rail = 1; rail <= 5; rail++) begin
            if (model.closed[rail-1] === 1'b1 && closed_before[rail-1] !== 1'b1) begin
                closures[rail]++;
                all_closures++;
            end
        end
        closed_before = model.closed;
    end

    always @(model.coil_v) if (model.coil_v > coil_peak_v) coil_peak_v = model.coil_v;

    // Check that the outputs move only on a clock edge or at reset
    always @(model.watch or model.charge) begin
        if (rst_n === 1'b1 && !injecting && $realtime != edge_ns) begin
            fail($sformatf("watch %b charge %b changed between clock edges", model.watch, model.charge));
        end
    end

    // Check half a clock after each edge that only the watched switch is closed, and only with charge
    always @(negedge clk) begin
        if (bits_set(model.closed) > 1) fail($sformatf("switches %b closed together", model.closed));
        if ((model.closed & ~(model.watch & {5{model.charge}})) != 5'b00000) begin
            fail($sformatf("switch %b closed with watch %b and charge %b", model.closed, model.watch, model.charge));
        end
    end

    // The bench's own record of the rail choice
    logic [4:0] expected_watch = 5'b00001;
    logic       expected_charge = 1'b0;
    int         last_served = 0;
    int         clocks_since_load = 0;
    logic [2:0] fire_samples = 3'b000;
    bit         recovering = 1'b0;
    int         recovery_clocks = 0;
    int         recoveries = 0;
    real        longest_load_ns = 0.0;
    int         loads_since_reset = 0;
    int         first_round [1:5];
    int         watchdog_advances = 0;
    int         rail5_turns_passed = 0;
    int         charged_loads = 0;
    event       load_done;

    // Pick the first rail after the last one served that is below its tap
    function automatic int next_rail(int served, logic [4:0] low);
        int rail;
        for (int step = 1; step <= 5; step++) begin
            rail = (served + step - 1) % 5 + 1;
            if (low[rail-1] === 1'b1) return rail;
        end
        return 0;
    endfunction

    // Score one clock edge against outputs predicted from the inputs that it sampled
    task automatic score_edge();
        logic [4:0] low_sample;
        logic       fire_sample;
        logic [4:0] old_watch;
        logic       old_charge;
        bit         load_due;
        bit         watchdog_due;
        int         rail;
        string      kind;

        edge_ns = $realtime;
        low_sample = model.low;
        fire_sample = model.fire;
        old_watch = expected_watch;
        old_charge = expected_charge;
        load_due = 1'b0;
        watchdog_due = 1'b0;
        kind = "hold";

        if (rst_n !== 1'b1) begin
            expected_watch = 5'b00001;
            expected_charge = 1'b0;
            last_served = 0;
            clocks_since_load = 0;
            fire_samples = 3'b000;
            loads_since_reset = 0;
            kind = "reset";
        end else begin
            // Load on the edge after one high sample and then two low ones
            load_due = (fire_samples === 3'b100);
            fire_samples = {fire_samples[1:0], fire_sample};
            clocks_since_load++;

            if (load_due) begin
                if (fell_ns < 0.0 || edge_ns - fell_ns > LoadClocks * ClockPeriodNs) begin
                    fail($sformatf("load due %0.1f ns after the fall of fire", edge_ns - fell_ns));
                end
                if (edge_ns - fell_ns > longest_load_ns) longest_load_ns = edge_ns - fell_ns;
                clocks_since_load = 0;
                if (!recovering) begin
                    if (expected_charge) last_served = rail_of(expected_watch);
                    rail = next_rail(last_served, low_sample);
                    if (rail != 0) begin
                        expected_watch = 5'b00001 << (rail - 1);
                        expected_charge = 1'b1;
                    end else begin
                        expected_charge = 1'b0;
                    end
                    kind = "load";
                end
            end else if (clocks_since_load == WatchdogClocks) begin
                watchdog_due = 1'b1;
                clocks_since_load = 0;
                if (!recovering) begin
                    if (expected_charge) begin
                        last_served = rail_of(expected_watch);
                        if (last_served == 5) rail5_turns_passed++;
                    end
                    expected_watch = {expected_watch[3:0], expected_watch[4]};
                    expected_charge = 1'b0;
                    kind = "watchdog";
                end
            end
        end

        // Compare after the edge
        #1;
        if (fire_changed_ns == edge_ns || low_changed_ns == edge_ns) begin
            fail("fire or low changed on a clock edge, so the sample that the logic took is unknown");
        end

        if (recovering) begin
            recovery_clocks++;
            if (one_hot(model.watch)) begin
                if (model.charge !== 1'b0 && !load_due) begin
                    fail($sformatf("watch %b came back with charge set outside a load", model.watch));
                end
                recovering = 1'b0;
                recoveries++;
                expected_watch = model.watch;
                expected_charge = model.charge;
                $display("  watch back on rail %0d with charge %b %0d clock(s) after the upset",
                         rail_of(model.watch), model.charge, recovery_clocks);
            end else if (recovery_clocks >= RecoveryClocks) begin
                fail($sformatf("watch %b charge %b still not recovered after %0d clocks", model.watch, model.charge,
                               recovery_clocks));
                recovering = 1'b0;
                expected_watch = model.watch;
                expected_charge = model.charge;
            end
            return;
        end

        if (model.watch !== expected_watch || model.charge !== expected_charge) begin
            fail($sformatf("%s edge: watch %b charge %b, expected %b %b (last served %0d, low %b)", kind,
                           model.watch, model.charge, expected_watch, expected_charge, last_served, low_sample));
            expected_watch = model.watch;
            expected_charge = model.charge;
        end

        if (kind == "load") begin
            checked_cycles++;
            if (model.charge === 1'b1) begin
                charged_loads++;
                loads_since_reset++;
                if (loads_since_reset <= 5) first_round[loads_since_reset] = rail_of(model.watch);
            end
            -> load_done;
        end
        if (kind == "watchdog") watchdog_advances++;
    endtask

    initial begin
        forever begin
            @(posedge clk);
            score_edge();
        end
    end

    // Upset the watch inside the logic between two edges
    logic [4:0] upset_value;

    task automatic upset_watch(logic [4:0] value);
        upset_value = value;
        injecting = 1'b1;
        force model.logic_core.watch = upset_value;
        #100 release model.logic_core.watch;
        injecting = 1'b0;
        recovering = 1'b1;
        recovery_clocks = 0;
        $display("  watch upset to %b, charge %b", value, model.charge);
    endtask

    // Put every rail 30 mV below its tap
    task automatic rails_below_taps();
        for (int rail = 1; rail <= 5; rail++) model.set_rail(rail, model.tap_v[rail] - StartBelowTapV);
    endtask

    // Check that the first round after reset took rails 1 to 5 in order
    task automatic check_first_round(string label);
        wait (loads_since_reset >= 5);
        $display("  first round after %s: rails %0d %0d %0d %0d %0d", label, first_round[1], first_round[2],
                 first_round[3], first_round[4], first_round[5]);
        for (int rail = 1; rail <= 5; rail++) begin
            if (first_round[rail] != rail) fail($sformatf("first round after %s took rail %0d as load %0d", label,
                                                          first_round[rail], rail));
        end
    endtask

    // Wait for the start of a coil period
    task automatic next_coil_period();
        #(CoilPeriodNs * $ceil(($realtime + 1.0) / CoilPeriodNs) - $realtime);
    endtask

    task automatic clear_closures();
        for (int rail = 1; rail <= 5; rail++) closures[rail] = 0;
        coil_peak_v = 0.0;
    endtask

    // Hold rail 5 above the weak coil's peak and below its tap
    bit hold_rail5 = 1'b0;

    always @(negedge clk) if (hold_rail5) model.set_rail(5, HeldRail5V);

    // Run the cases
    initial begin
        int advances_before;
        int turns_before;
        int closures_before;
        int loads_before;
        real returned_ns;

        // Assert reset at power-up with the tank at its negative peak
        #1;
        rst_n = 1'b0;
        model.tank.set_state(-FullTankV, 0.0);
        rails_below_taps();
        #1;
        $display("reset at power-up");
        if (model.charge !== 1'b0 || model.watch !== 5'b00001) begin
            fail($sformatf("reset at power-up gave watch %b charge %b", model.watch, model.charge));
        end
        #1003 rst_n = 1'b1;

        // Check the first round after power-up, then regulate
        check_first_round("power-up");
        $display("regulation at full swing");
        #(30 * CoilPeriodNs);
        $display("  %0d rail choices checked", checked_cycles);

        // Weaken the coil so that it peaks below rail 5, which is held below its tap
        next_coil_period();
        $display("weak coil with rail 5 held at %0.3f V", HeldRail5V);
        model.emf_peak_v = WeakEmfV;
        model.tank.set_state(-WeakTankV, 0.0);
        hold_rail5 = 1'b1;
        clear_closures();
        turns_before = rail5_turns_passed;
        #(40 * CoilPeriodNs);
        $display("  coil peak %0.3f V, closures of rails 1 to 5: %0d %0d %0d %0d %0d, turns of rail 5 passed on: %0d",
                 coil_peak_v, closures[1], closures[2], closures[3], closures[4], closures[5],
                 rail5_turns_passed - turns_before);
        if (coil_peak_v >= HeldRail5V) fail($sformatf("weak coil reached %0.3f V, rail 5 was in reach", coil_peak_v));
        if (closures[5] != 0) fail("rail 5 was served out of the coil's reach");
        if (rail5_turns_passed - turns_before < 4) fail("the watchdog passed rail 5's turn on fewer than 4 times");
        if (closures[1] < 4) fail($sformatf("rail 1 served %0d times with rail 5 out of reach", closures[1]));
        hold_rail5 = 1'b0;

        // Restore the coil
        next_coil_period();
        model.emf_peak_v = FullEmfV;
        model.tank.set_state(-FullTankV, 0.0);
        rails_below_taps();
        #(6 * CoilPeriodNs);

        // Lose the coil as it falls through the mid rail, upset the watch with no coil to load
        // it again, then bring the EMF back in antiphase.
        // The tank is emptied at a zero crossing because a step of the coil voltage would fire
        // the coil comparator through its slope term.
        next_coil_period();
        #(0.75 * CoilPeriodNs);
        $display("coil dropout");
        advances_before = watchdog_advances;
        closures_before = all_closures;
        model.drop_coil();
        #(3 * CoilPeriodNs);
        upset_watch(5'b00000);
        #(4 * CoilPeriodNs);
        $display("  %0d watchdog advances with charge low, %0d closures", watchdog_advances - advances_before,
                 all_closures - closures_before);
        if (watchdog_advances - advances_before < 3) fail("fewer than 3 watchdog advances in a 56 us dropout");
        if (all_closures != closures_before) fail("a switch closed during the dropout");
        $display("EMF back in antiphase");
        loads_before = charged_loads;
        returned_ns = $realtime;
        model.emf_peak_v = -FullEmfV;
        fork
            wait (all_closures > closures_before);
            #(20 * CoilPeriodNs);
        join_any
        disable fork;
        if (all_closures == closures_before) begin
            fail("no switch closed in 20 coil periods after the EMF returned");
        end else if (charged_loads == loads_before) begin
            fail("a switch closed before a normal load with charge set");
        end
        $display("  first closure %0.1f us after the return, after %0d charged load(s)",
                 ($realtime - returned_ns) / 1e3, charged_loads - loads_before);
        #(16 * CoilPeriodNs);

        // Upset the watch to no rail, to two rails and to every rail
        $display("watch upsets");
        @(load_done);
        #500 upset_watch(5'b00000);
        wait (!recovering);
        #(2 * CoilPeriodNs);
        @(load_done);
        #500 upset_watch(5'b00110);
        wait (!recovering);
        #(2 * CoilPeriodNs);
        @(load_done);
        #500 upset_watch(5'b11111);
        wait (!recovering);
        #(2 * CoilPeriodNs);
        if (recoveries != 4) fail($sformatf("%0d of 4 upsets recovered", recoveries));

        // Assert reset 50 ns into a conduction
        $display("reset during a conduction");
        wait (model.closed !== 5'b00000);
        #50 rst_n = 1'b0;
        #1;
        if (model.charge !== 1'b0 || model.watch !== 5'b00001) begin
            fail($sformatf("reset gave watch %b charge %b", model.watch, model.charge));
        end
        #99;
        if (model.closed !== 5'b00000) fail($sformatf("switch %b still closed 100 ns into reset", model.closed));
        rails_below_taps();
        #(3 * ClockPeriodNs);
        rst_n = 1'b1;
        check_first_round("a reset");

        // Regulate to the end
        $display("regulation after reset");
        #(20 * CoilPeriodNs);

        $display("longest load after a fall of fire: %0.1f ns", longest_load_ns);
        $display("failures = %0d", failures);
        $display("checked_cycles = %0d", checked_cycles);
        $finish;
    end

endmodule
