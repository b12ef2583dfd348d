// Rail selection reset test

`timescale 1ns / 1ps

module reset_test;

    localparam int Orders = 4;
    localparam int HeldClocks = 3;
    localparam int ReleasedClocks = 20;
    localparam int CoilCycles = 3;

    // Count 10 ns after each reset edge, which leaves the gate netlist's unit delays time to settle
    localparam int SettleNs = 10;

    logic [Orders-1:0]      clk;
    logic [Orders-1:0]      rst_n;
    logic [Orders-1:0]      fire;
    logic [Orders-1:0][4:0] low;
    wire  [Orders-1:0][4:0] watch;
    wire  [Orders-1:0]      charge;

    int unknown_outputs = 0;
    int samples = 0;

    for (genvar order = 0; order < Orders; order++) begin : orders
        rail_select dut (
            .clk(clk[order]), .rst_n(rst_n[order]), .fire(fire[order]), .low(low[order]),
            .watch(watch[order]), .charge(charge[order])
        );
    end

    // Count the output bits that are X or Z
    task automatic count_unknown(int order, string phase);
        logic [5:0] outputs;
        int unknown;
        outputs = {watch[order], charge[order]};
        unknown = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
        end
        unknown_outputs += unknown;
        samples++;
        if (unknown != 0) begin
            $display("  order %0d, %s: watch %b charge %b at %0d ns", order, phase, watch[order], charge[order], $time);
        end
    endtask

    // Give clock edges, counting unknown outputs 100 ns after each
    task automatic clock_and_count(int order, int edges, string phase);
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            clk[order] = 1'b1;
            #100 count_unknown(order, phase);
            #400 clk[order] = 1'b0;
            #500;
        end
    endtask

    // Run coil cycles with every input known: fire high for four clocks of eight
    task automatic coil_cycles(int order);
        for (int cycle = 0; cycle < CoilCycles; cycle++) begin
            #300 fire[order] = 1'b1;
            clock_and_count(order, 4, "running");
            #300 fire[order] = 1'b0;
            clock_and_count(order, 4, "running");
        end
    endtask

    // Clock stopped at X and every input X, then reset from X
    task automatic stopped_clock();
        clk[0] = 1'bx;
        rst_n[0] = 1'bx;
        fire[0] = 1'bx;
        low[0] = 5'bxxxxx;
        #100 rst_n[0] = 1'b0;
        #(SettleNs) count_unknown(0, "reset asserted");
        #(100 - SettleNs) clk[0] = 1'b0;
        #500 clock_and_count(0, HeldClocks, "reset held");
        fire[0] = 1'b0;
        #200 rst_n[0] = 1'b1;
        clock_and_count(0, ReleasedClocks, "released with low unknown");
        low[0] = 5'b11111;
        coil_cycles(0);
    endtask

    // Clock running and the inputs floating, with three clock edges before reset
    task automatic running_clock();
        clk[1] = 1'b0;
        rst_n[1] = 1'bx;
        fire[1] = 1'bz;
        low[1] = 5'bzzzzz;
        #500;
        for (int edge_index = 0; edge_index < 3; edge_index++) begin
            #500 clk[1] = 1'b1;
            #500 clk[1] = 1'b0;
        end
        #250 rst_n[1] = 1'b0;
        #(SettleNs) count_unknown(1, "reset asserted");
        #(250 - SettleNs);
        clock_and_count(1, HeldClocks, "reset held");
        fire[1] = 1'b1;
        #200 rst_n[1] = 1'b1;
        clock_and_count(1, ReleasedClocks, "released with low floating and fire high");
        fire[1] = 1'b0;
        low[1] = 5'b10101;
        clock_and_count(1, 4, "running");
        coil_cycles(1);
    endtask

    // Reset first, then the inputs and the clock one at a time
    task automatic reset_first();
        clk[2] = 1'bx;
        rst_n[2] = 1'bx;
        fire[2] = 1'bx;
        low[2] = 5'bxxxxx;
        #10 rst_n[2] = 1'b0;
        #(SettleNs) count_unknown(2, "reset asserted");
        #(190 - SettleNs) low[2] = 5'b00000;
        #100 fire[2] = 1'bz;
        #100 clk[2] = 1'b0;
        #100 fire[2] = 1'b1;
        #500 clock_and_count(2, HeldClocks, "reset held");
        fire[2] = 1'b0;
        #200 rst_n[2] = 1'b1;
        clock_and_count(2, ReleasedClocks, "released with every input known");
        low[2] = 5'b01010;
        coil_cycles(2);
    endtask

    // Clock stopped high, reset floating then low, fire live before the clock starts
    task automatic live_coil();
        clk[3] = 1'b1;
        rst_n[3] = 1'bz;
        fire[3] = 1'bx;
        low[3] = 5'bzzzzz;
        #50 rst_n[3] = 1'b0;
        #(SettleNs) count_unknown(3, "reset asserted");
        for (int toggle = 0; toggle < 4; toggle++) begin
            #(250 - SettleNs) fire[3] = 1'b1;
            #250 fire[3] = 1'b0;
        end
        #500 clk[3] = 1'b0;
        #500 clock_and_count(3, HeldClocks, "reset held");
        #200 rst_n[3] = 1'b1;
        clock_and_count(3, ReleasedClocks, "released with low unknown");
        low[3] = 5'b00001;
        coil_cycles(3);
    endtask

    initial begin
        $display("reset test of rail_select in %0d power-up orders", Orders);
        fork
            stopped_clock();
            running_clock();
            reset_first();
            live_coil();
        join
        $display("%0d samples of 6 output bits taken", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
