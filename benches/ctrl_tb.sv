`timescale 1ns / 1ps

module ctrl_tb;

    localparam int WAKE_CYCLES = 40;
    localparam int SETTLE_CYCLES = 19;
    localparam real PERIOD = 50.0;
    localparam real WAKE_BOUND = 4800.0;
    localparam int SETTLE_BOUND = 19;
    localparam int STDERR = 32'h8000_0002;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b1;
    logic [1:0] SEL = 2'd0;
    logic PHASE = 1'b0;
    logic [3:0] S;
    logic PDB, PH, RDY;

    logic clock_on = 1'b1;
    int failures = 0;
    int unknown_outputs = 0;
    int rising_edges = 0;

    akeno_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .SEL(SEL),
        .PHASE(PHASE),
        .S(S),
        .PDB(PDB),
        .PH(PH),
        .RDY(RDY)
    );

    // 20 MHz clock that can be stopped at either level
    always #(PERIOD / 2) if (clock_on) CLK = ~CLK;

    always @(posedge CLK) rising_edges++;

    function automatic logic [3:0] switch_for(input logic [1:0] channel);
        return 4'b0001 << channel;
    endfunction

    task automatic fail(input string what);
        failures++;
        $fdisplay(STDERR, "check failed at %0.1f ns: %s (S %b, PDB %b, PH %b, RDY %b)", $realtime, what, S, PDB, PH,
                  RDY);
    endtask

    task automatic count_unknown(input string where);
        int bits;
        bits = 0;
        foreach (S[index]) if ($isunknown(S[index])) bits++;
        if ($isunknown(PDB)) bits++;
        if ($isunknown(PH)) bits++;
        if ($isunknown(RDY)) bits++;
        if (bits != 0) begin
            unknown_outputs += bits;
            $fdisplay(STDERR, "unknown output at %0.1f ns: %s (S %b, PDB %b, PH %b, RDY %b)", $realtime, where, S, PDB,
                      PH, RDY);
        end
    endtask

    task automatic expect_outputs(input logic [3:0] switches, input logic powered, input logic phase,
                                  input logic ready, input string where);
        count_unknown(where);
        if (S !== switches || PDB !== powered || PH !== phase || RDY !== ready)
            fail($sformatf("%s, expected S %b, PDB %b, PH %b, RDY %b", where, switches, powered, phase, ready));
    endtask

    // returns 5 ns after the last of count rising edges
    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
        #5;
    endtask

    // sequence monitors
    logic [3:0] last_switches = 4'd0;
    logic hold_switches = 1'b0;

    always @(S or PDB) begin
        #0.01;
        if (!$isunknown(S)) begin
            if ($countones(S) > 1) fail("two switches closed");
            if (S != 4'd0 && last_switches != 4'd0 && S != last_switches) fail("switch changed without a break");
            if (S != 4'd0 && PDB !== 1'b1) fail("switch closed in power-down");
            last_switches = S;
        end
    end

    always @(S) if (hold_switches) fail("switches moved on a phase change alone");

    // PH and PDB come from different flops, whose edges can be a gate delay apart in the netlist
    always @(PH or PDB) begin
        #1;
        if (PH === 1'b1 && PDB !== 1'b1) fail("phase high in power-down");
    end

    // outputs edge by edge after an enabling action made between edges (EN
    // or RST_N released, or the clock restarted). SEL moves from first to
    // second after edge change_after, and PHASE is inverted after edge
    // phase_after, each when its edge is not zero.
    task automatic check_wake(input logic [1:0] first, input logic [1:0] second, input int change_after,
                              input string what, input int phase_after = 0);
        realtime start;
        int ready_edge;
        logic [3:0] switches;
        logic first_phase, phase;
        start = $realtime;
        ready_edge = WAKE_CYCLES + 2;
        if (change_after != 0 && change_after + 1 + SETTLE_CYCLES > ready_edge)
            ready_edge = change_after + 1 + SETTLE_CYCLES;
        if (phase_after != 0 && phase_after + 1 + SETTLE_CYCLES > ready_edge)
            ready_edge = phase_after + 1 + SETTLE_CYCLES;
        SEL = first;
        first_phase = PHASE;
        for (int edge_index = 1; edge_index <= ready_edge; edge_index++) begin
            edges(1);
            if (edge_index < 2) switches = 4'd0;
            else if (change_after == 0 || edge_index <= change_after) switches = switch_for(first);
            else if (edge_index == change_after + 1) switches = 4'd0;
            else switches = switch_for(second);
            if (edge_index < 2) phase = 1'b0;
            else if (phase_after == 0 || edge_index <= phase_after) phase = first_phase;
            else phase = ~first_phase;
            expect_outputs(switches, edge_index >= 2, phase, edge_index == ready_edge,
                           $sformatf("%s, edge %0d", what, edge_index));
            if (edge_index == change_after) SEL = second;
            if (edge_index == phase_after) PHASE = ~first_phase;
        end
        if (change_after == 0 && phase_after == 0 && $realtime - start > WAKE_BOUND)
            fail($sformatf("%s, RDY %0.1f ns after enable", what, $realtime - start));
    endtask

    // a new select or phase 5 ns after an edge: the next edge takes both and
    // RDY follows SETTLE_CYCLES edges after it. A new select opens every
    // switch for one cycle, and a new phase alone leaves them as they are.
    task automatic check_change(input logic [1:0] channel, input logic phase, input string what);
        logic [3:0] previous;
        logic reselect, old_phase;
        previous = S;
        old_phase = PH;
        reselect = channel != SEL;
        SEL = channel;
        PHASE = phase;
        hold_switches = !reselect && previous != 4'd0;
        #1;
        expect_outputs(previous, 1'b1, old_phase, 1'b0, {what, ", pins changed"});
        edges(1);
        expect_outputs(reselect ? 4'd0 : switch_for(channel), 1'b1, phase, 1'b0, {what, ", edge that takes it"});
        for (int edge_index = 2; edge_index <= SETTLE_CYCLES + 1; edge_index++) begin
            edges(1);
            expect_outputs(switch_for(channel), 1'b1, phase, edge_index == SETTLE_CYCLES + 1,
                           $sformatf("%s, edge %0d after the change", what, edge_index));
        end
        hold_switches = 1'b0;
    endtask

    task automatic check_off(input string what);
        expect_outputs(4'd0, 1'b0, 1'b0, 1'b0, what);
    endtask

    // converter model: SEL and PHASE come from its register 5 ns after an
    // edge, and RDY is read at every edge after that until it is high.
    task automatic registered_user(input logic [1:0] channel, input logic phase, input string what);
        logic changed, seen;
        int waited;
        changed = channel != SEL || phase != PHASE;
        SEL = channel;
        PHASE = phase;
        seen = 1'b0;
        waited = 0;
        while (!seen && waited < 4 * SETTLE_CYCLES) begin
            #1;
            seen = RDY;
            if (seen && S !== switch_for(channel)) fail({what, ", RDY read high with another channel closed"});
            if (seen && PH !== phase) fail({what, ", RDY read high with the other phase"});
            edges(1);
            waited++;
        end
        if (!seen) fail({what, ", RDY never read high"});
        else if (waited != (changed ? SETTLE_CYCLES + 2 : 1))
            fail($sformatf("%s, RDY first read high at edge %0d", what, waited));
    endtask

    task automatic check_no_edge(input int edges_before, input string what);
        if (rising_edges != edges_before) fail({what, ", clock edge while stopped"});
    endtask

    logic [1:0] pairs[12] = '{2'd0, 2'd2, 2'd0, 2'd3, 2'd1, 2'd2, 2'd1, 2'd3, 2'd2, 2'd3, 2'd0, 2'd1};
    logic [1:0] scan[11] = '{2'd1, 2'd0, 2'd1, 2'd2, 2'd3, 2'd3, 2'd0, 2'd2, 2'd1, 2'd3, 2'd3};
    logic scan_phase[11] = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1};

    initial begin
        int edges_before;

        if (SETTLE_CYCLES > SETTLE_BOUND) fail("SETTLE_CYCLES above its bound");
        if ((WAKE_CYCLES + 2) * PERIOD > WAKE_BOUND) fail("wake count and synchroniser above their bound");

        // reset with EN high and PHASE high
        SEL = 2'd2;
        PHASE = 1'b1;
        #2 RST_N = 1'b0;
        #1 check_off("in reset before any edge");
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            edges(1);
            check_off($sformatf("in reset, edge %0d", edge_index));
        end
        RST_N = 1'b1;
        check_wake(2'd2, 2'd2, 0, "wake after reset");

        // EN low with the clock running and PHASE high
        EN = 1'b0;
        #1 check_off("EN low, before the next edge");
        edges(3);
        check_off("EN low, three edges later");
        PHASE = 1'b0;
        edges(1);
        check_off("EN low, PHASE low");
        PHASE = 1'b1;
        edges(1);
        check_off("EN low, PHASE high again");
        EN = 1'b1;
        check_wake(2'd1, 2'd1, 0, "wake from EN");
        EN = 1'b0;
        edges(1);
        check_off("EN low before a wake with PHASE low");
        PHASE = 1'b0;
        EN = 1'b1;
        check_wake(2'd1, 2'd1, 0, "wake from EN with PHASE low");

        // every ordered pair of channels
        foreach (pairs[step]) check_change(pairs[step], PHASE, $sformatf("pair step %0d", step));

        // select changes during the break and during the settle count
        SEL = 2'd3;
        edges(1);
        expect_outputs(4'd0, 1'b1, PHASE, 1'b0, "first break");
        check_change(2'd0, PHASE, "new select in the break cycle");
        SEL = 2'd2;
        edges(1);
        expect_outputs(4'd0, 1'b1, PHASE, 1'b0, "break before a settle restart");
        edges(9);
        expect_outputs(switch_for(2'd2), 1'b1, PHASE, 1'b0, "settle count running");
        check_change(2'd3, PHASE, "new select during the settle count");
        SEL = 2'd1;
        edges(1);
        check_change(2'd3, PHASE, "old select back in the break cycle");

        // phase changes alone, and with a select change at the same edge
        check_change(2'd3, 1'b1, "phase change alone, rising");
        check_change(2'd3, 1'b0, "phase change alone, falling");
        check_change(2'd1, 1'b1, "phase and select change together");
        check_change(2'd0, 1'b0, "phase and select change together again");
        check_change(2'd0, 1'b1, "phase change alone after a select change");
        PHASE = 1'b0;
        edges(1);
        expect_outputs(switch_for(2'd0), 1'b1, 1'b0, 1'b0, "phase taken before a settle restart");
        check_change(2'd0, 1'b1, "old phase back at the next edge");
        SEL = 2'd2;
        edges(1);
        expect_outputs(4'd0, 1'b1, 1'b1, 1'b0, "break before a phase change");
        check_change(2'd2, 1'b0, "phase change in the break cycle");
        SEL = 2'd1;
        edges(1);
        edges(9);
        expect_outputs(switch_for(2'd1), 1'b1, 1'b0, 1'b0, "settle count running before a phase change");
        check_change(2'd1, 1'b1, "phase change during the settle count");

        // reset and EN low while PH is high
        RST_N = 1'b0;
        #1 check_off("reset with PH high");
        edges(2);
        check_off("reset held with PHASE high");
        RST_N = 1'b1;
        check_wake(2'd1, 2'd1, 0, "wake after a reset with PHASE high");
        EN = 1'b0;
        #1 check_off("EN low with PH high");
        edges(2);
        check_off("EN low with PHASE high, two edges later");
        EN = 1'b1;
        check_wake(2'd1, 2'd1, 0, "wake from EN with PHASE high");

        // select changes during the wake count
        EN = 1'b0;
        edges(2);
        check_off("EN low before a wake with a select change");
        EN = 1'b1;
        check_wake(2'd0, 2'd2, 5, "select change at the fourth wake cycle");
        EN = 1'b0;
        edges(2);
        EN = 1'b1;
        check_wake(2'd3, 2'd1, WAKE_CYCLES - 4, "select change late in the wake count");

        // phase changes during the wake count
        EN = 1'b0;
        edges(2);
        EN = 1'b1;
        check_wake(2'd2, 2'd2, 0, "phase change at the fourth wake cycle", 5);
        EN = 1'b0;
        edges(2);
        EN = 1'b1;
        check_wake(2'd0, 2'd0, 0, "phase change late in the wake count", WAKE_CYCLES - 4);
        EN = 1'b0;
        edges(2);
        EN = 1'b1;
        check_wake(2'd1, 2'd3, 10, "select and phase changes in the wake count", WAKE_CYCLES - 10);
        EN = 1'b0;
        edges(2);
        EN = 1'b1;
        check_wake(2'd2, 2'd1, WAKE_CYCLES - 2, "select and phase change together late in the wake count",
                   WAKE_CYCLES - 2);

        // short EN low pulses clear both counters
        EN = 1'b0;
        edges(1);
        EN = 1'b1;
        edges(40);
        EN = 1'b0;
        #1 check_off("EN pulse low during the wake count");
        #9 EN = 1'b1;
        check_wake(2'd1, 2'd1, 0, "wake after an EN pulse during the wake count");
        SEL = 2'd0;
        edges(5);
        EN = 1'b0;
        #1 check_off("EN pulse low during the settle count");
        #9 EN = 1'b1;
        check_wake(2'd0, 2'd0, 0, "wake after an EN pulse during the settle count");

        // reset while running
        RST_N = 1'b0;
        #1 check_off("reset while running");
        edges(2);
        check_off("reset held");
        RST_N = 1'b1;
        check_wake(2'd0, 2'd0, 0, "wake after a second reset");

        // EN falls with the clock stopped high
        clock_on = 1'b0;
        #100 edges_before = rising_edges;
        EN = 1'b0;
        #1 check_off("EN low with the clock stopped high");
        #500 check_off("EN low with the clock stopped high, 500 ns later");
        EN = 1'b1;
        #200 check_off("EN high with the clock still stopped");
        check_no_edge(edges_before, "clock stopped high");
        clock_on = 1'b1;
        check_wake(2'd2, 2'd2, 0, "wake after the clock restarts");

        // EN falls with the clock stopped low
        @(negedge CLK);
        #5 clock_on = 1'b0;
        #100 edges_before = rising_edges;
        EN = 1'b0;
        #1 check_off("EN low with the clock stopped low");
        #500 check_off("EN low with the clock stopped low, 500 ns later");
        check_no_edge(edges_before, "clock stopped low");
        clock_on = 1'b1;
        edges(2);
        check_off("EN low with the clock running again");
        EN = 1'b1;
        check_wake(2'd3, 2'd3, 0, "wake after EN with the clock running again");

        // registered converter scanning the channels
        foreach (scan[slot])
            registered_user(scan[slot], scan_phase[slot], $sformatf("registered user, slot %0d", slot));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #2_000_000;
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
