// Rail selection

module rail_select (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [4:0] low,
    output logic [4:0] watch,
    output logic       charge
);

    localparam int WatchdogCycles = 16;

    logic [2:0] fire_sync;
    logic       fire_fell;
    logic [3:0] silent;
    logic       watchdog;
    logic       watch_valid;
    logic [4:0] served;
    logic [4:0] last_turn;
    logic [4:0] next_rail;

    // Synchronise fire
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_sync <= 3'b000;
        end else begin
            fire_sync <= {fire_sync[1:0], fire};
        end
    end

    // Take a fall only when two samples agree. The coil comparator's output can dip for a
    // few nanoseconds as its switch closes, and a dip caught by one sample must not load.
    assign fire_fell = fire_sync[2] & ~fire_sync[1] & ~fire_sync[0];

    // Count clocks since the last coil cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            silent <= '0;
        end else if (fire_fell || watchdog) begin
            silent <= '0;
        end else begin
            silent <= silent + 4'd1;
        end
    end

    assign watchdog = (silent == 4'(WatchdogCycles - 1));

    // Check that exactly one rail is watched
    assign watch_valid = (watch != 5'b00000) && ((watch & (watch - 5'd1)) == 5'b00000);

    // Take the round robin from the last rail whose turn ended with charge set, at a fall of
    // fire or at the watchdog. A rail that the coil cannot reach then passes its turn on, and
    // the idle turns that the watchdog gives with charge low move nothing.
    assign last_turn = charge ? watch : served;

    // Pick the first rail after that one that is below its tap
    logic [4:0] after;
    logic [4:0] later;

    assign after = ~((last_turn << 1) - 5'd1);
    assign later = low & after;

    always_comb begin
        if (later != 5'b00000) begin
            next_rail = later & (~later + 5'd1);
        end else if (low != 5'b00000) begin
            next_rail = low & (~low + 5'd1);
        end else begin
            next_rail = watch;
        end
    end

    // Load a new watch at each coil cycle; the watchdog moves on with charge low. Reset leaves
    // rail 5 as the last served, so that the first round starts at rail 1. A watch that is not
    // one-hot goes back to rail 1 with charge low at the next edge, and served keeps its rail.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            watch  <= 5'b00001;
            charge <= 1'b0;
            served <= 5'b10000;
        end else if (!watch_valid) begin
            watch  <= 5'b00001;
            charge <= 1'b0;
        end else if (fire_fell) begin
            watch  <= next_rail;
            charge <= |low;
            served <= last_turn;
        end else if (watchdog) begin
            watch  <= {watch[3:0], watch[4]};
            charge <= 1'b0;
            served <= last_turn;
        end
    end

endmodule
