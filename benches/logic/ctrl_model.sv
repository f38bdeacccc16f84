`timescale 1ns / 100fs

// reference model of the enable, ready flag and gated clock
module ctrl_model #(
    parameter int unsigned EDGES = 2048
) (
    input  logic clk_raw,
    input  logic on,
    input  logic on_hold,
    output logic clk,
    output logic ready,
    output logic pd
);

    int unsigned edges = 0;
    logic passes = 1'b0;
    logic gate = 1'b0;
    logic enabled = 1'bx;

    initial begin
        clk = 1'bx;
        ready = 1'bx;
    end

    // ready
    always @(on)
        if (on !== 1'b1) begin
            edges = 0;
            ready = 1'b0;
        end

    // two edges release the synchroniser, EDGES more are counted
    // the gate's enable is ready as it stood at the last rising edge, and a high phase of clk_raw reaches clk
    // whole if the enable was up when it began
    always @(negedge on_hold) gate = 1'b0;

    always @(clk_raw)
        if (clk_raw === 1'b1) begin
            passes = gate === 1'b1;
            gate = on_hold === 1'b1 && ready === 1'b1;
            if (on === 1'b1 && ready === 1'b0) begin
                edges++;
                if (edges == EDGES + 2)
                    ready = 1'b1;
            end
            clk = passes;
        end else if (clk_raw === 1'b0)
            clk = 1'b0;
        else
            clk = 1'bx;

    // power-down
    // on, or the gate's enable, counts only while clk_raw is low, so pd never cuts a high phase short unless
    // on_hold has fallen
    always @(on or clk_raw or gate)
        if (clk_raw === 1'b0)
            enabled = on || gate;

    assign pd = !(enabled && on_hold);

endmodule
