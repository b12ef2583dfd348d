// Rail selection cases

`timescale 1ns / 1ps

module rail_select_cases;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fire = 1'b0;
    logic [4:0] low = 5'b00000;
    logic [4:0] watch;
    logic       charge;
    int         passed = 0;
    int         failed = 0;

    rail_select dut (.clk(clk), .rst_n(rst_n), .fire(fire), .low(low), .watch(watch), .charge(charge));

    always #500 clk = ~clk;

    task automatic expect_state(string name, logic [4:0] want_watch, logic want_charge);
        if (watch === want_watch && charge === want_charge) begin
            passed++;
            $display("ok %s", name);
        end else begin
            failed++;
            $display("FAIL %s: watch %b charge %b, expected %b %b", name, watch, charge, want_watch, want_charge);
        end
    endtask

    // Run one coil cycle: fire high for four clocks, off the clock edges
    task automatic coil_cycle;
        #1300 fire = 1'b1;
        #4000 fire = 1'b0;
        #2700;
    endtask

    initial begin
        // Check the reset state
        #1700;
        expect_state("reset state", 5'b00001, 1'b0);
        rst_n = 1'b1;

        // Start the first round after reset at rail 1
        low = 5'b11111;
        #1300 fire = 1'b1;
        #4000 fire = 1'b0;
        #2100;
        expect_state("unchanged two clocks after the fall", 5'b00001, 1'b0);
        #1000;
        expect_state("first load after reset takes rail 1", 5'b00001, 1'b1);
        #1600;

        // Serve rails in round-robin order
        coil_cycle();
        expect_state("rail 1 to rail 2", 5'b00010, 1'b1);
        coil_cycle();
        expect_state("rail 2 to rail 3", 5'b00100, 1'b1);
        coil_cycle();
        expect_state("rail 3 to rail 4", 5'b01000, 1'b1);
        coil_cycle();
        expect_state("rail 4 to rail 5", 5'b10000, 1'b1);
        coil_cycle();
        expect_state("rail 5 to rail 1", 5'b00001, 1'b1);
        coil_cycle();
        expect_state("rail 1 to rail 2 again", 5'b00010, 1'b1);
        coil_cycle();
        expect_state("rail 2 to rail 3 again", 5'b00100, 1'b1);

        // Ignore a dip of fire that one clock edge catches
        #1300 fire = 1'b1;
        @(posedge clk);
        #990 fire = 1'b0;
        #20 fire = 1'b1;
        #2000 fire = 1'b0;
        #3100;
        expect_state("a dip of fire does not load twice", 5'b01000, 1'b1);
        coil_cycle();
        expect_state("rail 4 to rail 5 after the dip", 5'b10000, 1'b1);
        coil_cycle();
        coil_cycle();
        coil_cycle();

        // Skip rails that are above their taps
        low = 5'b10001;
        coil_cycle();
        expect_state("skip to rail 5", 5'b10000, 1'b1);
        coil_cycle();
        expect_state("wrap to rail 1", 5'b00001, 1'b1);

        // Stay put with charge low when no rail needs charge
        low = 5'b00000;
        coil_cycle();
        expect_state("no rail low", 5'b00001, 1'b0);

        // Watch rail 5, then lose the coil
        low = 5'b10000;
        coil_cycle();
        expect_state("rail 5 watched", 5'b10000, 1'b1);
        low = 5'b11111;
        #17000;
        expect_state("watchdog advances with charge low", 5'b00001, 1'b0);

        // The coil returns in antiphase: charge rises only at a normal load
        #3300 fire = 1'b1;
        #2000;
        expect_state("charge still low while fire is high", 5'b00001, 1'b0);
        #2000 fire = 1'b0;
        #3500;
        expect_state("normal load after the watchdog takes rail 1", 5'b00001, 1'b1);

        // Reset clears charge at once
        #1200 rst_n = 1'b0;
        #10;
        expect_state("asynchronous reset", 5'b00001, 1'b0);

        // Keep rail 5 out of the coil's reach, so that the watchdog passes its turn on to rail 1
        #990 rst_n = 1'b1;
        low = 5'b11111;
        coil_cycle();
        expect_state("rail 1 first after a reset", 5'b00001, 1'b1);
        for (int round = 1; round <= 3; round++) begin
            repeat (4) coil_cycle();
            expect_state($sformatf("round %0d reaches rail 5", round), 5'b10000, 1'b1);
            #16000;
            expect_state($sformatf("round %0d watchdog leaves rail 5", round), 5'b00001, 1'b0);
            coil_cycle();
            expect_state($sformatf("round %0d serves rail 1 after rail 5", round), 5'b00001, 1'b1);
        end

        // Lose the coil for three watchdog periods with rail 3 watched
        coil_cycle();
        coil_cycle();
        expect_state("rail 3 watched before the dropout", 5'b00100, 1'b1);
        #48000;
        expect_state("three watchdog advances with charge low", 5'b00001, 1'b0);
        coil_cycle();
        expect_state("round goes on after rail 3", 5'b01000, 1'b1);

        // Upset the watch to no rail across one clock edge
        coil_cycle();
        expect_state("rail 5 watched before the upset", 5'b10000, 1'b1);
        #100 force dut.watch = 5'b00000;
        #1000 release dut.watch;
        #6900;
        expect_state("no rail upset back to one-hot within a coil cycle", 5'b00001, 1'b0);
        coil_cycle();
        expect_state("upset rail 5 gets its turn again", 5'b10000, 1'b1);

        // Upset the watch to two rails
        coil_cycle();
        coil_cycle();
        expect_state("rail 2 watched before the upset", 5'b00010, 1'b1);
        #100 force dut.watch = 5'b10100;
        #1000 release dut.watch;
        #6900;
        expect_state("two rails upset back to one-hot within a coil cycle", 5'b00001, 1'b0);
        coil_cycle();
        expect_state("upset rail 2 gets its turn again", 5'b00010, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
