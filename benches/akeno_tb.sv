`timescale 1ns / 1ps

module akeno_tb;

    localparam real PERIOD = 50.0;
    localparam int WAKE_EDGES = 42;
    localparam int SETTLE_EDGES = 19;
    localparam int STDERR = 32'h8000_0002;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b0;
    logic SEL0 = 1'b0;
    logic SEL1 = 1'b0;
    logic PHASE = 1'b0;
    wire RDY, OUT;
    wire [3:0] pads;
    wire bias;

    int failures = 0;
    int checks = 0;

    akeno dut (
        .PAD0(pads[0]),
        .PAD1(pads[1]),
        .PAD2(pads[2]),
        .PAD3(pads[3]),
        .OUT(OUT),
        .IBIAS(bias),
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .SEL0(SEL0),
        .SEL1(SEL1),
        .PHASE(PHASE),
        .RDY(RDY)
    );

    // 20 MHz
    always #(PERIOD / 2) CLK = ~CLK;

    task automatic fail(input string what);
        failures++;
        $fdisplay(STDERR, "check failed at %0.1f ns: %s (RDY %b, OUT %b)", $realtime, what, RDY, OUT);
    endtask

    task automatic expect_ready(input logic ready, input string what);
        checks++;
        if (RDY !== ready) fail($sformatf("%s, expected RDY %b", what, ready));
        if (OUT !== 1'bz) fail({what, ", OUT driven by the logic"});
    endtask

    // returns 5 ns after the next rising edge
    task automatic edge_after;
        @(posedge CLK);
        #5;
    endtask

    task automatic select(input logic [1:0] channel);
        {SEL1, SEL0} = channel;
    endtask

    // rising edges until RDY reads high 5 ns after one, with RDY low just before every edge
    task automatic edges_to_ready(input int limit, output int count);
        count = 0;
        while (count < limit) begin
            @(negedge CLK);
            #20;
            if (RDY !== 1'b0) begin
                fail($sformatf("RDY high between edges %0d and %0d", count, count + 1));
                return;
            end
            edge_after();
            count++;
            if (RDY === 1'b1) return;
        end
        fail($sformatf("RDY still low %0d edges later", limit));
    endtask

    task automatic check_wake(input logic [1:0] channel, input string what);
        int count;
        realtime start;
        select(channel);
        EN = 1'b1;
        start = $realtime;
        edges_to_ready(2 * WAKE_EDGES, count);
        if (count != WAKE_EDGES) fail($sformatf("%s, RDY rose %0d edges after EN, not %0d", what, count, WAKE_EDGES));
        else $display("%s: RDY rose %0d edges (%0.1f ns) after EN", what, count, $realtime - 5 - start);
    endtask

    // the new select or phase 5 ns after an edge, taken by the next one
    task automatic check_change(input logic [1:0] channel, input logic phase, input string what);
        int count;
        if (RDY !== 1'b1) fail({what, ", RDY not high before the change"});
        select(channel);
        PHASE = phase;
        #1 expect_ready(1'b0, {what, ", pins changed"});
        edge_after();
        expect_ready(1'b0, {what, ", edge that takes the change"});
        edges_to_ready(2 * SETTLE_EDGES, count);
        if (count != SETTLE_EDGES)
            fail($sformatf("%s, RDY rose %0d edges after the edge that took the change, not %0d", what, count,
                           SETTLE_EDGES));
        else $display("%s: RDY rose %0d edges after the edge that took the change", what, count);
    endtask

    task automatic check_select(input logic [1:0] channel, input string what);
        check_change(channel, PHASE, what);
    endtask

    task automatic check_phase(input logic phase, input string what);
        check_change({SEL1, SEL0}, phase, what);
    endtask

    task automatic check_disable(input realtime after_edge, input string what);
        @(posedge CLK);
        #(after_edge);
        if (RDY !== 1'b1) fail({what, ", RDY not high before EN falls"});
        EN = 1'b0;
        #1 expect_ready(1'b0, {what, ", 1 ns after EN fell"});
        edge_after();
        expect_ready(1'b0, {what, ", next edge"});
    endtask

    initial begin
        // reset with EN low
        #2 RST_N = 1'b0;
        repeat (3) edge_after();
        expect_ready(1'b0, "in reset");
        RST_N = 1'b1;
        repeat (3) edge_after();
        expect_ready(1'b0, "EN low after reset");

        // wake from EN
        check_wake(2'd1, "wake from reset");

        // select changes
        check_select(2'd2, "select 1 to 2");
        check_select(2'd3, "select 2 to 3");
        check_select(2'd0, "select 3 to 0");
        check_select(2'd1, "select 0 to 1");

        // chopper phase changes, alone and with a select
        check_phase(1'b1, "phase low to high");
        check_phase(1'b0, "phase high to low");
        check_change(2'd2, 1'b1, "select 1 to 2 with phase high");
        check_phase(1'b0, "phase high to low on channel 2");

        // EN low between edges, early and late in the cycle
        check_disable(5.0, "EN low 5 ns after an edge");
        repeat (2) edge_after();
        check_wake(2'd3, "wake from EN after a power-down");
        check_disable(40.0, "EN low 10 ns before an edge");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100_000;
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
