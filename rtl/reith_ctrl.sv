// Wake-up controller of the track-and-hold. en is synchronised by two flops on the falling clock
// edge into run, which lets the clock driver run, and a counter then raises ready COUNT falling
// edges later and holds it. While en is low every flop is cleared asynchronously, so run and ready
// drop at once even when the clock is stopped. The flops leave reset while clk is high, and the
// clock gate keeps their clocks still in power-down.

module reith_ctrl #(
    parameter int COUNT = 31
) (
    input  clk,
    input  en,
    output run,
    output ready
);

    localparam int WIDTH = $clog2(COUNT + 1);

    // clock gate on the inverted clock
    // The gate's latch is open while clk is high and its output rises as clk falls, so the flops
    // below act on the falling edge of clk. en also holds the inverted clock high, so that in
    // power-down only this NAND's clk input toggles, not the gate's own clock stage.
    wire clk_n = ~(clk & en);
    wire gated_clk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk_n),
        .GATE(en),
        .GCLK(gated_clk)
    );

    // reset release
    // The clock gate's latch has no reset, so after power-up its state, and so the flops' clock
    // level, is unknown until clk has been high with en high. The flops are therefore released
    // only then, when the gated clock is low.
    wire released;

    sky130_fd_sc_hd__dlrtn_1 release_latch (
        .D      (1'b1),
        .GATE_N (clk_n),
        .RESET_B(en),
        .Q      (released)
    );

    // en synchroniser
    logic meta;
    logic run_q;

    always_ff @(posedge gated_clk or negedge released)
        if (!released) begin
            meta  <= 1'b0;
            run_q <= 1'b0;
        end else begin
            meta  <= 1'b1;
            run_q <= meta;
        end

    // settling counter
    logic [WIDTH-1:0] count;
    logic             ready_q;

    always_ff @(posedge gated_clk or negedge released)
        if (!released) begin
            count   <= '0;
            ready_q <= 1'b0;
        end else if (run_q && !ready_q) begin
            count <= count + 1'b1;
            if (count == WIDTH'(COUNT - 1))
                ready_q <= 1'b1;
        end

    assign run   = run_q;
    assign ready = ready_q;

endmodule
