`timescale 1ns / 100fs

// one power-up of the ctrl with its own analog side, reference model and checks
module scenario #(
    parameter string NAME = "",
    parameter int SEED = 1
) (
    output logic done
);

    localparam int unsigned EDGES = 2048;
    localparam real HALF_NS = 12.8205;
    localparam real HOLD_NS = 800.0;
    localparam real SETTLE_NS = 0.1;
    localparam real STROBE_NS = 50.0;
    localparam real TOLERANCE_NS = 0.01;
    localparam int REPORTED = 20;

    int unsigned failures = 0;
    int unsigned unknowns = 0;
    int unsigned checks = 0;
    integer seed = SEED;

    logic vddio = 1'b0;
    logic en = 1'b0;
    logic core = 1'b0;
    logic watching = 1'b0;
    wire on, on_hold, clk_raw;
    wire clk, ready, pd;
    wire model_clk, model_ready, model_pd;

    analog_side #(.HALF_NS(HALF_NS), .HOLD_NS(HOLD_NS)) analog (
        .vddio, .en, .core, .pd, .on, .on_hold, .clk_raw
    );

    sopxo_ctrl dut (.clk_raw, .on, .on_hold, .clk, .ready, .pd);

    ctrl_model #(.EDGES(EDGES)) model (
        .clk_raw, .on, .on_hold, .clk(model_clk), .ready(model_ready), .pd(model_pd)
    );

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL %s at %0.4f ns: %s", NAME, $realtime, what);
        end
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
    endfunction

    // edge record
    int unsigned raw_rises = 0;
    int unsigned raw_falls = 0;
    int unsigned clk_rises = 0;
    int unsigned pd_rises = 0;
    realtime raw_rose_at = -1.0, raw_fell_at = -1.0;
    realtime clk_rose_at = -1.0, clk_fell_at = -1.0;
    realtime pd_rose_at = -1.0, hold_fell_at = -1.0;
    bit first_clk = 1'b0;

    always @(posedge on) raw_rises = 0;
    always @(negedge on_hold) hold_fell_at = $realtime;

    always @(clk_raw)
        if (clk_raw === 1'b1) begin
            raw_rises++;
            raw_rose_at = $realtime;
        end else if (clk_raw === 1'b0) begin
            raw_falls++;
            raw_fell_at = $realtime;
        end

    always @(pd)
        if (pd === 1'b1) begin
            pd_rises++;
            pd_rose_at = $realtime;
        end

    // ready's edge
    always @(posedge ready)
        if (watching) begin
            check(raw_rises == EDGES + 2,
                  $sformatf("ready rose on rising edge %0d of clk_raw after on, not %0d", raw_rises, EDGES + 2));
            check($realtime - raw_rose_at < TOLERANCE_NS && clk_raw === 1'b1,
                  "ready rose away from a rising edge of clk_raw");
            first_clk = 1'b1;
        end

    // a clk pulse after ready has fallen again is a last pulse, not a first one
    always @(negedge ready) first_clk = 1'b0;

    // clk's phases
    always @(clk)
        if (watching) begin
            if (clk === 1'b1) begin
                clk_rises++;
                check($realtime - raw_rose_at < TOLERANCE_NS && clk_raw === 1'b1,
                      "clk rose away from a rising edge of clk_raw");
                if (clk_fell_at >= 0.0)
                    check($realtime - clk_fell_at >= HALF_NS - TOLERANCE_NS,
                          $sformatf("clk low for only %0.3f ns", $realtime - clk_fell_at));
                if (first_clk)
                    check(raw_rises == EDGES + 4, "clk's first rising edge is not the second edge after ready's");
                first_clk = 1'b0;
                clk_rose_at = $realtime;
            end else if (clk === 1'b0) begin
                check($realtime - raw_fell_at < TOLERANCE_NS && clk_raw === 1'b0,
                      "clk fell away from a falling edge of clk_raw");
                if (clk_rose_at >= 0.0)
                    check($realtime - clk_rose_at >= HALF_NS - TOLERANCE_NS,
                          $sformatf("clk high for only %0.3f ns", $realtime - clk_rose_at));
                clk_fell_at = $realtime;
            end
        end

    // comparison with the model
    // every change, and a strobe in between, is judged once the outputs have been still for SETTLE_NS
    int unsigned clk_changes = 0, ready_changes = 0, pd_changes = 0;
    int unsigned model_clk_changes = 0, model_ready_changes = 0, model_pd_changes = 0;
    realtime changed_at = 0.0;
    event strobe;

    always #(STROBE_NS) -> strobe;

    always @(strobe or clk_raw or on or on_hold or clk or ready or pd or model_clk or model_ready or model_pd)
        changed_at = $realtime;

    always @(clk) clk_changes++;
    always @(ready) ready_changes++;
    always @(pd) pd_changes++;
    always @(model_clk) model_clk_changes++;
    always @(model_ready) model_ready_changes++;
    always @(model_pd) model_pd_changes++;

    task automatic compare_one(input logic value, input logic expected, inout int unsigned changes,
                               input int unsigned expected_changes, input string signal);
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= REPORTED)
                $display("UNKNOWN %s at %0.4f ns: %s is %b", NAME, $realtime, signal, value);
        end
        check(value === expected, $sformatf("%s is %b, the model has %b", signal, value, expected));

        // a pulse too short to be sampled shows in the count of changes
        check(changes == expected_changes,
              $sformatf("%s changed %0d times, the model %0d", signal, changes, expected_changes));
        changes = expected_changes;
    endtask

    task automatic compare();
        compare_one(clk, model_clk, clk_changes, model_clk_changes, "clk");
        compare_one(ready, model_ready, ready_changes, model_ready_changes, "ready");
        compare_one(pd, model_pd, pd_changes, model_pd_changes, "pd");
    endtask

    always begin
        @(strobe or clk_raw or on or on_hold or clk or ready or pd or model_clk or model_ready or model_pd);
        do #(SETTLE_NS); while ($realtime - changed_at < SETTLE_NS);
        if (watching)
            compare();
    end

    // steps
    task automatic power_up(input logic enable, input logic rail);
        en = enable;
        core = rail;
        #1000;
        vddio = 1'b1;
        #(SETTLE_NS);
        clk_changes = model_clk_changes;
        ready_changes = model_ready_changes;
        pd_changes = model_pd_changes;
        watching = 1'b1;
        compare();
        check(ready === 1'b0 && clk === 1'b0 && pd === 1'b1, "ready, clk and pd are not 0, 0 and 1 at power-up");
    endtask

    task automatic enable();
        analog.buildup_ns = uniform(2000.0, 6000.0);
        en = 1'b1;
        #10;
        check(pd === 1'b0, "pd still up 10 ns after on rose");
    endtask

    task automatic await_ready();
        int unsigned edges = 0;
        while (ready !== 1'b1 && edges < EDGES + 64) begin
            @(posedge clk_raw);
            edges++;
        end
        #(SETTLE_NS);
        check(ready === 1'b1, "ready not up after a whole count");
    endtask

    task automatic run(input int cycles);
        int unsigned rises_before = clk_rises;
        repeat (cycles) @(posedge clk_raw);
        #(SETTLE_NS);
        check(clk_rises - rises_before == cycles,
              $sformatf("clk rose %0d times in %0d cycles", clk_rises - rises_before, cycles));
    endtask

    // en falls into a high or a low phase
    // the gate's enable follows ready at the next rising edge, so one more whole high phase passes, and pd rises
    // at the falling edge that ends it
    task automatic switch_off(input bit high);
        int unsigned rises_before;
        realtime off_at;
        if (high) @(posedge clk_raw);
        else @(negedge clk_raw);
        #(uniform(1.0, HALF_NS - 1.0));
        en = 1'b0;
        off_at = $realtime;
        rises_before = clk_rises;
        #(SETTLE_NS);
        check(ready === 1'b0, "ready still up after on fell");
        if (high) begin
            check(clk === 1'b1 && pd === 1'b0, "clk's high phase or the shifter cut short when on fell");
            @(negedge clk_raw);
            #(SETTLE_NS);
        end
        check(clk === 1'b0 && pd === 1'b0, "pd rose before the gate's enable followed ready");
        @(posedge clk_raw);
        #(SETTLE_NS);
        check(clk === 1'b1 && pd === 1'b0, "no whole last high phase after on fell");
        @(negedge clk_raw);
        #(SETTLE_NS);
        check(clk === 1'b0 && pd === 1'b1 && pd_rose_at - raw_fell_at < TOLERANCE_NS && pd_rose_at >= off_at,
              "pd did not rise at the falling edge that ends the last high phase");
        #(HOLD_NS + 1000.0);
        check(clk_rises == rises_before + 1 && clk === 1'b0 && ready === 1'b0 && pd === 1'b1 && clk_raw === 1'b0,
              "the macro is not off a microsecond after on_hold fell");
    endtask

    // an en low pulse, starting offset into a high or a low phase
    task automatic pulse(input bit high, input real offset, input real width);
        int unsigned pd_before, falls_before;
        if (high) @(posedge clk_raw);
        else @(negedge clk_raw);
        #(offset);
        pd_before = pd_rises;
        falls_before = raw_falls;
        en = 1'b0;
        #(SETTLE_NS);
        check(ready === 1'b0, "ready still up in an en low pulse");
        #(width - SETTLE_NS);
        en = 1'b1;
        #(SETTLE_NS);
        // pd rises only where on is still low in a low phase after the gate's enable has fallen
        check(pd === (width < HOLD_NS ? 1'b0 : 1'b1), "pd not back down after a short en pulse, or not up after a long one");
        check(ready === 1'b0, "ready up right after an en pulse");
        await_ready();
    endtask

    // clk_raw stops high, then en falls: on_hold must end the wait for a falling edge
    task automatic frozen_disable();
        int unsigned rises_before;
        realtime off_at;
        analog.freeze = 1'b1;
        wait (analog.stuck === 1'b1);
        #(uniform(20.0, 400.0));
        en = 1'b0;
        off_at = $realtime;
        rises_before = clk_rises;
        #(SETTLE_NS);
        check(ready === 1'b0 && clk === 1'b1 && pd === 1'b0,
              "ready up, clk low or pd up after on fell with clk_raw stopped high");
        #(HOLD_NS - 10.0);
        check(pd === 1'b0 && clk === 1'b1, "pd rose before on_hold fell with clk_raw stopped high");
        #(20.0);
        check(hold_fell_at - off_at > HOLD_NS - 1.0 && hold_fell_at - off_at < HOLD_NS + 1.0,
              "on_hold did not fall 800 ns after on");
        check(pd === 1'b1 && pd_rose_at - hold_fell_at < TOLERANCE_NS && pd_rose_at >= hold_fell_at,
              "pd did not rise with on_hold");
        check(clk_raw === 1'b0 && clk === 1'b0 && clk_fell_at - pd_rose_at < TOLERANCE_NS,
              "clk did not fall with pd");
        #2000;
        check(clk_rises == rises_before && clk === 1'b0, "clk pulsed after the frozen disable");
    endtask

    // the core rail drops for a while with en high
    task automatic dropout(input bit high, input real length);
        int unsigned rises_before;
        realtime off_at;
        if (high) @(posedge clk_raw);
        else @(negedge clk_raw);
        #(uniform(1.0, HALF_NS - 1.0));
        core = 1'b0;
        off_at = $realtime;
        rises_before = clk_rises;
        #(SETTLE_NS);
        check(ready === 1'b0, "ready still up after the core rail dropped");
        // clk_raw stops with the core rail, so the gate's enable stays up and pd waits for on_hold
        if (high)
            check(clk === 1'b1 && pd === 1'b0, "clk's high phase or the shifter cut short by the dropout");
        else
            check(clk === 1'b0 && pd === 1'b0, "pd up before on_hold fell on a dropout in a low phase");
        if (length > HOLD_NS) begin
            #(HOLD_NS + 10.0 - SETTLE_NS);
            check(pd === 1'b1 && clk === 1'b0 && clk_raw === 1'b0, "the macro is not off after the dropout");
            #(length - HOLD_NS - 10.0);
        end else begin
            #(length - SETTLE_NS);
            check(pd === 1'b0, "pd rose during a short dropout");
        end
        check(clk_rises == rises_before, "clk pulsed during the dropout");
        core = 1'b1;
        #10;
        check(ready === 1'b0 && pd === 1'b0, "ready up or pd up after the core rail came back");
        await_ready();
    endtask

    // scenarios
    initial begin
        done = 1'b0;
        case (NAME)
            "reset": begin
                power_up(1'b0, 1'b1);
                #20000;
                enable();
                await_ready();
                run(64);
                switch_off(1'b1);
            end
            "count": begin
                power_up(1'b0, 1'b1);
                enable();
                await_ready();
                run(200);
                switch_off(1'b0);
                #5000;
                enable();
                await_ready();
                run(16);
                switch_off(1'b1);
            end
            "short_pulses": begin
                power_up(1'b0, 1'b1);
                enable();
                await_ready();
                pulse(1'b1, 2.0, 6.0);
                pulse(1'b1, 6.0, 15.0);
                pulse(1'b0, 2.0, 7.0);
                pulse(1'b0, 6.0, 15.0);
                run(16);
                switch_off(1'b0);
            end
            "period_pulses": begin
                power_up(1'b0, 1'b1);
                enable();

                // the first pulse lands in the count
                repeat (1000) @(posedge clk_raw);
                pulse(1'b1, 4.0, 3 * 2 * HALF_NS);
                pulse(1'b1, 9.0, 3 * 2 * HALF_NS);
                pulse(1'b0, 4.0, 3 * 2 * HALF_NS);
                run(16);
                switch_off(1'b1);
            end
            "long_pulses": begin
                power_up(1'b0, 1'b1);
                enable();
                await_ready();
                pulse(1'b1, 5.0, 1500.0);
                pulse(1'b0, 5.0, 1500.0);
                run(16);
                switch_off(1'b0);
            end
            "frozen": begin
                power_up(1'b0, 1'b1);
                enable();
                await_ready();
                run(32);
                frozen_disable();
                #3000;
                enable();
                await_ready();
                run(16);
                switch_off(1'b1);
            end
            "power_up_core_absent": begin
                power_up(1'b1, 1'b0);
                #10000;
                check(ready === 1'b0 && clk === 1'b0 && pd === 1'b1 && clk_raw === 1'b0,
                      "not off with en high and the core rail absent");
                analog.buildup_ns = uniform(2000.0, 6000.0);
                core = 1'b1;
                #10;
                check(pd === 1'b0, "pd still up 10 ns after the core rail came up");
                await_ready();
                run(16);
                switch_off(1'b1);
            end
            "dropout": begin
                power_up(1'b0, 1'b1);
                enable();
                await_ready();
                dropout(1'b1, 3000.0);
                dropout(1'b0, 3000.0);
                dropout(1'b1, 400.0);
                run(16);
                switch_off(1'b0);
            end
            default:
                check(1'b0, "no such scenario");
        endcase
        done = 1'b1;
    end

endmodule
