`timescale 1ns / 100fs

// guard, crystal and shifter as the ctrl sees them
module analog_side #(
    parameter real HALF_NS = 12.8205,
    parameter real HOLD_NS = 800.0
) (
    input  logic vddio,
    input  logic en,
    input  logic core,
    input  logic pd,
    output logic on,
    output logic on_hold,
    output logic clk_raw
);

    // set by the scenario
    real buildup_ns = 4000.0;
    real settle_ns = 60.0;
    real ringdown_ns = 1000.0;
    logic freeze = 1'b0;

    // guard
    // on counts as low until vddio is up, so held has settled low HOLD_NS after time zero, before any power-up
    logic held;
    assign on = vddio === 1'b1 ? en && core : 1'bx;
    assign #(5, HOLD_NS) held = on === 1'b1;
    assign on_hold = vddio === 1'b1 ? held : 1'bx;

    // crystal
    logic phase = 1'b0;
    always #(HALF_NS) phase = !phase;

    logic running = 1'b0;
    logic stuck = 1'b0;
    realtime start_at = 0.0;
    realtime rings_until = 0.0;

    initial clk_raw = 1'bx;

    // shifter reset and build-up
    // after a short pd pulse the crystal is still ringing and only the buffer has to settle
    always @(pd)
        if (pd === 1'b1) begin
            if (running)
                rings_until = $realtime + ringdown_ns;
            clk_raw = 1'b0;
            running = 1'b0;
            stuck = 1'b0;
        end else if (pd === 1'b0)
            start_at = $realtime + ($realtime < rings_until ? settle_ns : buildup_ns);
        else if (vddio === 1'b1)
            clk_raw = 1'bx;

    // core rail
    // without it the buffer stops and the shifter's latch holds clk_raw where it was
    always @(core)
        if (core !== 1'b1)
            stuck = 1'b1;
        else if (pd === 1'b0) begin
            stuck = 1'b0;
            running = 1'b0;
            start_at = $realtime + settle_ns;
        end

    // clk_raw starts on a rising crossing, and a freeze holds it high
    always @(posedge phase)
        if (pd === 1'b0 && core === 1'b1 && !stuck) begin
            if ($realtime >= start_at)
                running = 1'b1;
            if (running) begin
                clk_raw = 1'b1;
                if (freeze) begin
                    stuck = 1'b1;
                    freeze = 1'b0;
                end
            end
        end

    always @(negedge phase)
        if (pd === 1'b0 && running && !stuck)
            clk_raw = 1'b0;

endmodule
