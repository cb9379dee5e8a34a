// Wake-up controller of the track-and-hold. en is synchronised by two flops on the falling clock
// edge into run, which lets the clock driver run, and ready rises 31 falling edges after run and
// holds. The edges are counted by a ripple counter of toggling flops and inverters, so no gate in the
// controller has two inputs that switch together. While en is low every flop is cleared
// asynchronously, so run and ready drop at once even when the clock is stopped. The flops leave reset
// while clk is high, and the clock gate keeps their clocks still in power-down.

module reith_ctrl #(
    parameter int COUNT = 31
) (
    input  clk,
    input  en,
    output run,
    output ready
);

    // the counter below wraps after 2 ** STAGES edges
    localparam int STAGES = 5;

    if (2 ** STAGES != COUNT + 1)
        $error("the ripple counter counts 2 ** STAGES = COUNT + 1 edges");

    // clock gate on the inverted clock
    // The gate's latch is open while clk is high and its output rises as clk falls, so the flops
    // below act on the falling edge of clk. en also holds the inverted clock high, so that in
    // power-down only this NAND's clk input toggles, not the gate's own clock stage.
    wire clk_n = ~(clk & en);
    wire gate_out;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk_n),
        .GATE(en),
        .GCLK(gate_out)
    );

    // The gate's latch keeps the en it saw last, so its output can stay high in power-down, and a
    // flop cleared with its clock high traps charge in its output stage. en therefore also takes the
    // flops' clock low itself. The gate's output drives the AND's lower input (B), which then never
    // falls while the upper one is low.
    wire gated_clk;

    sky130_fd_sc_hd__and2_1 clock_enable (
        .A(en),
        .B(gate_out),
        .X(gated_clk)
    );

    // reset release
    // The clock gate's latch has no reset, so after power-up its state, and so the flops' clock
    // level, is unknown until clk has been high with en high. The flops are therefore released
    // only then, when the gated clock is low. en reaches the latch's reset through two inverters,
    // so that the clear comes after the AND has taken the flops' clock low.
    wire en_delayed_n;
    wire en_delayed;
    wire released;

    sky130_fd_sc_hd__inv_1 clear_delay_0 (.A(en), .Y(en_delayed_n));
    sky130_fd_sc_hd__inv_1 clear_delay_1 (.A(en_delayed_n), .Y(en_delayed));

    sky130_fd_sc_hd__dlrtn_1 release_latch (
        .D      (1'b1),
        .GATE_N (clk_n),
        .RESET_B(en_delayed),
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

    // edge counter
    // Each stage toggles through its own inverter. The first counts every gated edge from the
    // release, as the synchroniser does, and each later one is a falling-edge flop clocked through a
    // buffer by the stage before it, so that it toggles as that one falls. The last stage therefore
    // falls at the 32nd edge, which is 30 after run, and ready follows on the next. With the count
    // cleared, every later stage's clock rests low, where the clear traps no charge in it. The
    // buffers are kit cells so that the SDC can name their outputs as generated clocks.
    logic [STAGES-1:0] stage;
    wire  [STAGES-1:0] stage_n;
    wire  [STAGES-1:0] stage_clock;
    logic done;
    logic ready_q;

    sky130_fd_sc_hd__inv_1 toggle_0 (.A(stage[0]), .Y(stage_n[0]));
    sky130_fd_sc_hd__inv_1 toggle_1 (.A(stage[1]), .Y(stage_n[1]));
    sky130_fd_sc_hd__inv_1 toggle_2 (.A(stage[2]), .Y(stage_n[2]));
    sky130_fd_sc_hd__inv_1 toggle_3 (.A(stage[3]), .Y(stage_n[3]));
    sky130_fd_sc_hd__inv_1 toggle_4 (.A(stage[4]), .Y(stage_n[4]));

    sky130_fd_sc_hd__clkbuf_1 forward_0 (.A(stage[0]), .X(stage_clock[0]));
    sky130_fd_sc_hd__clkbuf_1 forward_1 (.A(stage[1]), .X(stage_clock[1]));
    sky130_fd_sc_hd__clkbuf_1 forward_2 (.A(stage[2]), .X(stage_clock[2]));
    sky130_fd_sc_hd__clkbuf_1 forward_3 (.A(stage[3]), .X(stage_clock[3]));
    sky130_fd_sc_hd__clkbuf_1 forward_4 (.A(stage[4]), .X(stage_clock[4]));

    sky130_fd_sc_hd__dfrtp_1 stage_0 (.CLK(gated_clk), .D(stage_n[0]), .RESET_B(released), .Q(stage[0]));
    sky130_fd_sc_hd__dfrtn_1 stage_1 (.CLK_N(stage_clock[0]), .D(stage_n[1]), .RESET_B(released), .Q(stage[1]));
    sky130_fd_sc_hd__dfrtn_1 stage_2 (.CLK_N(stage_clock[1]), .D(stage_n[2]), .RESET_B(released), .Q(stage[2]));
    sky130_fd_sc_hd__dfrtn_1 stage_3 (.CLK_N(stage_clock[2]), .D(stage_n[3]), .RESET_B(released), .Q(stage[3]));
    sky130_fd_sc_hd__dfrtn_1 stage_4 (.CLK_N(stage_clock[3]), .D(stage_n[4]), .RESET_B(released), .Q(stage[4]));

    sky130_fd_sc_hd__dfrtn_1 wrap (.CLK_N(stage_clock[4]), .D(1'b1), .RESET_B(released), .Q(done));

    // ready on the gated edge after the count wraps
    always_ff @(posedge gated_clk or negedge released)
        if (!released)
            ready_q <= 1'b0;
        else
            ready_q <= done;

    assign run   = run_q;
    assign ready = ready_q;

endmodule
