module sopxo_ctrl #(
    // Edges of CLK_RAW counted after the synchroniser, before READY. CLK_RAW starts to toggle at about 0.1 V
    // per pin at the slow corners and gives a valid CLK from 0.2 V. The slowest growth is at the sf_cold
    // crossing, where R_N is 246 ohm and 2 Lm / (R_N - R_S) is 60 us with R_S 60 ohm, so the amplitude doubles
    // in 41 us. 2048 edges are 52.5 us.
    parameter int unsigned EDGES = 2048
) (
    input  logic clk_raw,
    input  logic on,
    input  logic on_hold,
    output logic clk,
    output logic ready,
    output logic pd
);

    localparam int unsigned WIDTH = $clog2(EDGES);

    logic count_clk;
    logic [1:0] sync;
    logic [WIDTH-1:0] count;
    logic gate_enable;
    logic on_seen;

    // count clock, stopped once ready is up
    sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(clk_raw), .GATE(!ready), .GCLK(count_clk));

    // reset synchroniser
    always_ff @(posedge count_clk or negedge on)
        if (!on) sync <= '0;
        else sync <= {sync[0], 1'b1};

    // edge counter and ready
    always_ff @(posedge count_clk or negedge sync[1])
        if (!sync[1]) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            if (count == WIDTH'(EDGES - 1)) ready <= 1'b1;
        end

    // output clock gate
    // ready falls at once when on falls, at any phase. Its copy for the gate changes only just after a rising
    // edge of clk_raw, so the gate's latch always takes a settled value, and clk starts and ends on a whole high
    // phase. on_hold clears the copy at power-up, and after a disable in which clk_raw has stopped high.
    always_ff @(posedge clk_raw or negedge on_hold)
        if (!on_hold) gate_enable <= 1'b0;
        else gate_enable <= ready;

    sky130_fd_sc_hd__dlclkp_1 clk_gate (.CLK(clk_raw), .GATE(gate_enable), .GCLK(clk));

    // power-down
    // pd resets the shifter, so it may rise only in a low phase of clk_raw in which the gate stays closed: on_seen
    // takes on, or the gate's enable, while clk_raw is low. on_hold ends the wait about a microsecond after on
    // falls if clk_raw has stopped high.
    always_latch
        if (!clk_raw) on_seen = on || gate_enable;

    assign pd = !(on_seen && on_hold);

endmodule
