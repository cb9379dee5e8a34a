// Self-checking testbench of reith_ctrl against a reference model
`timescale 1ns / 1ps

module reith_ctrl_tb;

    parameter int COUNT = 31;

    localparam realtime PERIOD = 25.0;

    // An en edge this close to a falling clk edge may or may not be taken by that edge, so the
    // model accepts either outcome there and then follows the one the design took.
    localparam realtime WINDOW = 2.0;

    // outputs are compared once this long has passed since the last clk or en edge
    localparam realtime SETTLE = 3.0;

    localparam realtime READY_LIMIT = 1000.0;

    logic clk = 1'b0;
    logic en;
    bit clock_on = 1'b1;
    wire run;
    wire ready;

    // positional on purpose, as the analog decks connect it
    reith_ctrl dut (clk, en, run, ready);

    // clock on a fixed grid, held at its level while stopped
    initial forever begin
        #(PERIOD / 2);
        if (clock_on)
            clk = ~clk;
    end

    // reference model
    int edges = 0;
    int alternative = 0;
    int choice = -1;
    realtime en_rise = -1.0e9;
    realtime last_fall = -1.0e9;
    realtime last_event = 0.0;

    always @(posedge en) begin
        en_rise = $realtime;
        edges = 0;
        choice = -1;
        alternative = ($realtime - last_fall < WINDOW) ? 1 : 0;
        last_event = $realtime;
    end

    always @(negedge en) begin
        edges = 0;
        alternative = 0;
        choice = -1;
        last_event = $realtime;
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        if (en === 1'b1) begin
            if (edges == 0 && $realtime - en_rise < WINDOW)
                alternative = -1;
            edges++;
        end
        last_event = $realtime;
    end

    function automatic logic [1:0] expected(int taken);
        expected = {taken >= 2 + COUNT, taken >= 2};
    endfunction

    // comparison
    int failures = 0;
    int checks = 0;
    string scenario = "power-up";

    task automatic report(string what);
        if (failures < 20)
            $display("%0.2f ns, %s: %s (run %b ready %b, model %0d edges)", $realtime, scenario,
                     what, run, ready, edges);
        failures++;
    endtask

    always #0.5 begin
        if ($realtime - last_event >= SETTLE) begin
            logic [1:0] seen;
            logic [1:0] plain;
            logic [1:0] shifted;

            seen = {ready, run};
            plain = expected(edges);
            shifted = expected(edges + alternative);
            checks++;

            // the first check at which the two outcomes differ decides which one the design took
            if ($isunknown(seen))
                report("unknown output");
            else if (alternative != 0 && choice < 0 && plain !== shifted) begin
                if (seen === plain)
                    choice = 0;
                else if (seen === shifted)
                    choice = 1;
                else
                    report("mismatch at an uncertain edge");
            end else if (seen !== (choice == 1 ? shifted : plain))
                report("mismatch");
        end
    end

    // no clock edge reaches the flops in power-down
    realtime en_fall = 0.0;

    always @(negedge en)
        en_fall = $realtime;

    always @(posedge dut.gated_clk)
        if (en === 1'b0 && $realtime - en_fall > WINDOW)
            report("gated clock toggles in power-down");

    // wake-up time, with the clock running
    bit timed = 1'b0;

    always @(posedge ready)
        if (timed && $realtime - en_rise > READY_LIMIT)
            report($sformatf("ready %0.1f ns after en", $realtime - en_rise));

    // stimulus helpers
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic at_phase(realtime offset);
        @(negedge clk);
        #(offset);
    endtask

    task automatic wait_ready();
        fork
            begin
                wait (ready === 1'b1);
            end
            begin
                #((COUNT + 6) * PERIOD);
                report("ready never rose");
            end
        join_any
        disable fork;
    endtask

    task automatic stop_clock(logic level);
        wait (clk === level);
        #1;
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    task automatic restart_while_stopped(logic level);
        stop_clock(level);
        #40 en = 1'b0;
        #100 en = 1'b1;
        #100;
        start_clock();
        wait_ready();
        cycles(2);
    endtask

    // the controller's own nets, for the per-cell deck
    initial begin
        string dump;

        if ($value$plusargs("vcd=%s", dump)) begin
            $dumpfile(dump);
            $dumpvars(1, dut);
        end
    end

    // a bench that hangs fails
    initial begin
        #(200 * 1000.0);
        report("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        realtime offsets[$];
        static realtime pulse_phase[5] = '{20.0, 22.0, 24.0, 3.0, 12.5};
        static realtime pulse_width[5] = '{10.0, 5.0, 20.0, 2.0, 24.0};

        // power-up, en unknown until the supply settles
        #1 en = 1'b0;
        cycles(4);

        // en rising at every phase of the clock
        scenario = "en rising over a period";
        timed = 1'b1;
        for (realtime offset = 0.0; offset < PERIOD; offset += 0.5)
            offsets.push_back(offset);
        offsets.push_back(0.05);
        offsets.push_back(PERIOD - 0.05);
        offsets.push_back(PERIOD / 2 - 0.05);
        offsets.push_back(PERIOD / 2 + 0.05);
        foreach (offsets[i]) begin
            at_phase(offsets[i]);
            en = 1'b1;
            wait_ready();
            cycles(3);
            at_phase((i * 7) % 25);
            en = 1'b0;
            cycles(2);
        end

        // en pulses shorter than a period, some across a falling edge
        scenario = "short en pulse";
        foreach (pulse_phase[i]) begin
            at_phase(pulse_phase[i]);
            en = 1'b1;
            #(pulse_width[i]);
            en = 1'b0;
            cycles(4);
        end

        // en dropped while counting
        timed = 1'b0;
        scenario = "en dropped while counting";
        at_phase(6.0);
        en = 1'b1;
        cycles(12);
        #4;
        en = 1'b0;
        cycles(3);
        at_phase(17.0);
        en = 1'b1;
        cycles(2 + COUNT - 1);
        #20;
        en = 1'b0;
        cycles(2);
        at_phase(9.0);
        en = 1'b1;
        wait_ready();
        cycles(2);

        // clk stopped high and low, en dropped and raised
        scenario = "clk stopped high";
        restart_while_stopped(1'b1);
        scenario = "clk stopped low";
        restart_while_stopped(1'b0);

        // clk stopped while counting, en pulsed
        scenario = "clk stopped while counting";
        at_phase(3.0);
        en = 1'b0;
        cycles(2);
        en = 1'b1;
        cycles(10);
        stop_clock(1'b1);
        #30 en = 1'b0;
        #5 en = 1'b1;
        #30 en = 1'b0;
        #60;
        start_clock();
        cycles(4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
