// Wake-up controller of the track-and-hold. en is synchronised by two flops on the falling clock
// edge into run, which lets the clock driver run, and a counter then raises ready COUNT falling
// edges later and holds it. While en is low every flop is cleared asynchronously, so run and ready
// drop at once even when the clock is stopped, and the clock gate keeps the flops' clocks still.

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
    // below act on the falling edge of clk and see no edge at all while en is low.
    wire clk_n = ~clk;
    wire gated_clk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk_n),
        .GATE(en),
        .GCLK(gated_clk)
    );

    // en synchroniser
    logic meta;
    logic run_q;

    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            meta  <= 1'b0;
            run_q <= 1'b0;
        end else begin
            meta  <= 1'b1;
            run_q <= meta;
        end

    // settling counter
    logic [WIDTH-1:0] count;
    logic             ready_q;

    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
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
