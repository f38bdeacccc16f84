`timescale 1ns / 100fs

module sopxo_ctrl_tb;

    localparam int COUNT = 8;
    localparam real LIMIT_NS = 3.0e6;

    logic [COUNT-1:0] done;

    scenario #(.NAME("reset"), .SEED(11)) reset (.done(done[0]));
    scenario #(.NAME("count"), .SEED(12)) count (.done(done[1]));
    scenario #(.NAME("short_pulses"), .SEED(13)) short_pulses (.done(done[2]));
    scenario #(.NAME("period_pulses"), .SEED(14)) period_pulses (.done(done[3]));
    scenario #(.NAME("long_pulses"), .SEED(15)) long_pulses (.done(done[4]));
    scenario #(.NAME("frozen"), .SEED(16)) frozen (.done(done[5]));
    scenario #(.NAME("power_up_core_absent"), .SEED(17)) power_up_core_absent (.done(done[6]));
    scenario #(.NAME("dropout"), .SEED(18)) dropout (.done(done[7]));

    // every scenario must end within the limit, and one that does not counts as a failure
    initial begin
        int unsigned failures, unknowns, checks;
        fork
            wait (&done);
            #(LIMIT_NS);
        join_any
        #1;
        failures = reset.failures + count.failures + short_pulses.failures + period_pulses.failures
                 + long_pulses.failures + frozen.failures + power_up_core_absent.failures + dropout.failures;
        unknowns = reset.unknowns + count.unknowns + short_pulses.unknowns + period_pulses.unknowns
                 + long_pulses.unknowns + frozen.unknowns + power_up_core_absent.unknowns + dropout.unknowns;
        checks = reset.checks + count.checks + short_pulses.checks + period_pulses.checks
               + long_pulses.checks + frozen.checks + power_up_core_absent.checks + dropout.checks;
        if (!(&done)) begin
            $display("FAIL %0d of %0d scenarios unfinished at %0.0f ns",
                     COUNT - $countones(done), COUNT, $realtime);
            failures += COUNT - $countones(done);
        end
        $display("logic_failures = %0d", failures);
        $display("logic_unknown = %0d", unknowns);
        $display("logic_checks = %0d", checks);
        $finish;
    end

endmodule
