// Reset test of reith_ctrl: no output may be unknown once en is low, from power-up on
`timescale 1ns / 1ps

module reith_ctrl_reset_tb;

    localparam realtime PERIOD = 25.0;

    // ready is due within 1 us of en, so every copy is awake after this
    localparam realtime AWAKE = 1200.0;

    // Three copies power up together: clock running, clock held low and clock held high. The held
    // clocks start later, so each copy leaves reset with its clock gate in another state.
    logic en;
    logic [2:0] clk = 3'b100;
    bit [2:0] clock_on = 3'b001;
    wire [2:0] run;
    wire [2:0] ready;

    reith_ctrl running (clk[0], en, run[0], ready[0]);
    reith_ctrl held_low (clk[1], en, run[1], ready[1]);
    reith_ctrl held_high (clk[2], en, run[2], ready[2]);

    initial forever begin
        #(PERIOD / 2);
        clk = clk ^ clock_on;
    end

    // unknown outputs
    int unknown_outputs = 0;
    int checks = 0;

    always #0.5
        // The supply and en settle in the first nanosecond. The clear then passes the release latch
        // and a flop, a unit delay each.
        if ($realtime >= 3.5) begin
            logic [5:0] seen;

            seen = {run, ready};
            checks++;
            if ($isunknown(seen)) begin
                if (unknown_outputs < 20)
                    $display("%0.2f ns: unknown output (run %b ready %b)", $realtime, run, ready);
                unknown_outputs++;
            end
        end

    initial begin
        #1 en = 1'b0;
        #(4 * PERIOD);

        // en raised with two clocks still held
        en = 1'b1;
        #(3 * PERIOD);
        clock_on = 3'b111;
        #(AWAKE);

        // reset again and wake up again
        en = 1'b0;
        #(3 * PERIOD + 4.0);
        en = 1'b1;
        #(AWAKE);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
