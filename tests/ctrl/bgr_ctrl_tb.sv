// ------------------------------------------------------------------------------
// bgr_ctrl_tb.sv   self-checking testbench of the controller
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bgr_ctrl_tb;

    localparam real PERIOD = 31250.0;   // 32 kHz
    localparam real SKEW   = 100.0;     // bit skew either side of an edge

    // FORCE codes that step through all six ordered member changes
    localparam logic [13:0] CHANGES = {2'd1, 2'd2, 2'd3, 2'd1, 2'd3, 2'd2, 2'd1};

    // In the kit's functional models the flip-flops switch 1 ns after their
    // clock and the gates take no time, so a change and its interlock happen
    // in one time step, in event order. Outputs are judged once they have held
    // for SETTLE.
`ifdef GATE
    localparam real SETTLE = 20.0;
`else
    localparam real SETTLE = 0.5;
`endif

    // en and core_ok are unknown until the first stimulus, as at power-up
    logic       clk = 0, en = 1'bx, core_ok = 1'bx, hot17 = 0, hot52 = 0;
    logic [1:0] force_sel = 2'b00;
    logic [3:0] slope = 4'd8;
    logic [2:0] step0 = 3'd4, step1 = 3'd4, step2 = 3'd4;
    wire  [4:0] ptat_sel, fb_sel;
    wire  [1:0] member;

    bgr_ctrl dut (
        .clk(clk), .en(en), .core_ok(core_ok), .hot17(hot17), .hot52(hot52),
        .force_sel(force_sel), .slope(slope), .step0(step0), .step1(step1), .step2(step2),
        .ptat_sel(ptat_sel), .fb_sel(fb_sel), .member(member));

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    int passed = 0, failed = 0;

    task check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %t: %s (member %b, ptat_sel %b, fb_sel %b)",
                     $time, what, member, ptat_sel, fb_sel);
        end
    endtask

    function automatic logic [1:0] decode(input logic h52, input logic h17);
        return h52 & h17 ? 2'd2 : (h52 | h17 ? 2'd1 : 2'd0);
    endfunction

    // Unknowns are found by reduction, because $isunknown inside a function
    // always reads true in this Icarus release.
    function bit selects_ok();
        return (^{member, ptat_sel, fb_sel}) !== 1'bx && member != 2'd3
            && int'(ptat_sel) == 8 * int'(member) + int'(slope)
            && fb_sel[4:3] == member
            && fb_sel[2:0] == (member == 2'd0 ? step0 : (member == 2'd1 ? step1 : step2));
    endfunction

    // Members allowed to appear at the outputs. Every output value that has
    // held for SETTLE is judged, and any member outside this set, member 3, an
    // unknown or a select that disagrees with the member counts as a failure.
    logic [2:0] allowed  = 3'b111;
    int         watched  = 0;
    int         violated = 0;
    realtime    last_change = 0;

    task automatic judge_later();
        fork
            begin
                #(SETTLE);
                if ($realtime - last_change >= SETTLE) begin
                    watched++;
                    if (!selects_ok() || !allowed[member]) begin
                        violated++;
                        $display("FAIL at %t: member %b outside the allowed set %b or selects wrong",
                                 $time, member, allowed);
                    end
                end
            end
        join_none
    endtask

    always @(member or ptat_sel or fb_sel) if ($realtime > 0.5) begin
        last_change = $realtime;
        judge_later();
    end

    // Every value the outputs pass through is counted, settled or not. MEMBER
    // and the member field of fb_sel must never read 3, and ptat_sel must be
    // 8 member + SLOPE for a member 0 to 2 once SLOPE has held for SETTLE.
    // Unknowns are left to the settled monitor.
    int      member_transients   = 0;
    int      feedback_transients = 0;
    int      ptat_transients     = 0;
    realtime slope_change        = 0;

    function bit on_member_tap();
        int offset;
        offset = int'(ptat_sel) - int'(slope);
        return offset == 0 || offset == 8 || offset == 16;
    endfunction

    always @(slope) slope_change = $realtime;

    always @(member)
        if ($realtime > 0.5 && member === 2'd3) member_transients++;

    always @(fb_sel)
        if ($realtime > 0.5 && fb_sel[4:3] === 2'd3) feedback_transients++;

    always @(ptat_sel)
        if ($realtime > 0.5 && $realtime - slope_change >= SETTLE && (^ptat_sel) !== 1'bx
                && !on_member_tap())
            ptat_transients++;

    // ---------------------------------------------------------------------------
    // Timing helpers
    // ---------------------------------------------------------------------------

    // Stimulus moves a quarter period after a rising edge, away from any edge.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    // The extra 5 ns cover the slowest input-to-output path of the routed
    // netlist with its slow-corner delays.
    task automatic settle();
        #(SETTLE + 5.0);
    endtask

    task automatic set_hot(input logic h52, input logic h17);
        hot52 = h52;
        hot17 = h17;
        settle();
    endtask

    // Member must hold for count - 1 edges and take value to at the next one.
    task automatic expect_change(input int count, input logic [1:0] from, input logic [1:0] to,
                                 input string what);
        edges(count - 1);
        check(member == from, {what, ": held before the last sample"});
        edges(1);
        check(member == to, {what, ": taken on the last sample"});
    endtask

    // Move force_sel from one code to another with the two bits skewed
    // across a rising edge, first_bit changing before the edge.
    task automatic skew_force(input logic [1:0] to, input int first_bit);
        @(negedge clk);
        #(PERIOD / 2 - SKEW);
        force_sel[first_bit] = to[first_bit];
        #(2 * SKEW);
        force_sel[1 - first_bit] = to[1 - first_bit];
        #(PERIOD / 4 - SKEW);
    endtask

    // Run into the automatic mode with a settled member.
    task automatic start(input logic h52, input logic h17);
        en = 0;
        core_ok = 0;
        force_sel = 2'b00;
        set_hot(h52, h17);
        edges(1);
        en = 1;
        core_ok = 1;
        edges(3);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        logic [1:0] order [4];
        logic [1:0] hot, expected;
        string      source;

        // decode in reset, every bit order
        $timeformat(-6, 3, " us", 0);
        #1;
        en = 0;
        core_ok = 0;
        #10;
        check(member == 2'd0 && selects_ok(), "reset: member 0 with both comparators low");
        order[0] = 2'b00;
        order[1] = 2'b01;
        order[2] = 2'b11;
        order[3] = 2'b10;
        for (int gate = 0; gate < 2; gate++) begin
            en      = gate == 0 ? 0 : 1;
            core_ok = gate == 0 ? 1 : 0;
            source  = gate == 0 ? "en" : "core_ok";
            for (int reverse = 0; reverse < 2; reverse++) begin
                for (int step = 0; step < 5; step++) begin
                    hot = order[reverse ? (4 - step) % 4 : step % 4];
                    set_hot(hot[1], hot[0]);
                    expected = decode(hot[1], hot[0]);
                    check(member == expected && selects_ok(),
                          $sformatf("reset by %s: decode of {hot52, hot17} = %b", source, hot));
                end
            end
            set_hot(1, 1);
            edges(3);
            check(member == 2'd2, "reset: decode holds across clock edges");
            set_hot(0, 0);
            check(member == 2'd0, "reset: both bits falling together");
        end

        // acquisition
        en = 0;
        core_ok = 0;
        set_hot(0, 1);
        edges(1);
        en = 1;
        settle();
        check(member == 2'd1, "acquisition: en high, core_ok low");
        core_ok = 1;
        set_hot(1, 1);
        check(member == 2'd2, "acquisition: follows comparators before the first edge");
        set_hot(0, 1);
        check(member == 2'd1, "acquisition: follows comparators without a clock");

        // The first two edges sample members 2 and 1, and the register drives
        // the trees from the first edge on.
        set_hot(1, 1);
        edges(1);
        check(member == 2'd2, "acquisition: first edge loads member 2");
        set_hot(0, 0);
        check(member == 2'd2, "acquisition: register drives the trees after the first edge");
        set_hot(0, 1);
        edges(1);
        check(member == 2'd1, "acquisition: second edge loads member 1");
        set_hot(1, 1);
        check(member == 2'd1, "acquisition: register holds after the second edge");
        edges(1);
        check(member == 2'd1, "acquisition: ends at the second edge");

        // The change at the second edge blanks the samples of edges 3 and 4,
        // so the member moves at edge 10 and not at edge 8.
        allowed = 3'b110;
        edges(6);
        check(member == 2'd1, "blanking: two samples after the acquisition change ignored");
        edges(1);
        check(member == 2'd2, "blanking: debounce resumes after two samples");

        // debounce in both directions and on either comparator, each starting
        // inside the blanking window of the change before
        allowed = 3'b101;
        set_hot(0, 0);
        expect_change(8, 2'd2, 2'd0, "debounce: member 2 to 0 with both bits falling");
        allowed = 3'b011;
        set_hot(1, 0);
        expect_change(8, 2'd0, 2'd1, "debounce: member 0 to 1 on hot52 alone");
        allowed = 3'b110;
        set_hot(1, 1);
        expect_change(8, 2'd1, 2'd2, "debounce: member 1 to 2 on hot17");
        set_hot(0, 1);
        expect_change(8, 2'd2, 2'd1, "debounce: member 2 to 1 on hot52");
        edges(2);
        set_hot(1, 1);
        expect_change(6, 2'd1, 2'd2, "debounce: four samples once blanking has passed");

        // a reversal inside the blanking window is ignored, a longer one is taken
        allowed = 3'b100;
        set_hot(0, 1);
        edges(4);
        set_hot(1, 1);
        edges(8);
        check(member == 2'd2, "blanking: a four-sample reversal after a change is ignored");
        allowed = 3'b110;
        set_hot(0, 1);
        expect_change(6, 2'd2, 2'd1, "blanking: member 2 to 1 before the reversal test");
        set_hot(1, 1);
        expect_change(8, 2'd1, 2'd2, "blanking: a held reversal is taken after blanking");

        // three samples are not enough
        allowed = 3'b110;
        edges(2);
        set_hot(0, 1);
        edges(3);
        set_hot(1, 1);
        edges(8);
        check(member == 2'd2, "debounce: a three-sample pulse downward is ignored");
        set_hot(0, 1);
        expect_change(6, 2'd2, 2'd1, "debounce: member 2 to 1 before the upward pulse");
        allowed = 3'b010;
        edges(2);
        set_hot(1, 1);
        edges(3);
        set_hot(0, 1);
        edges(8);
        check(member == 2'd1, "debounce: a three-sample pulse upward is ignored");

        // a new candidate restarts the count
        allowed = 3'b110;
        set_hot(0, 0);
        edges(3);
        set_hot(1, 1);
        expect_change(6, 2'd1, 2'd2, "debounce: count restarts on a new candidate");
        allowed = 3'b111;

        // force from automatic mode
        start(0, 0);
        check(member == 2'd0, "force: automatic start at member 0");
        allowed = 3'b101;
        force_sel = 2'b11;
        expect_change(5, 2'd0, 2'd2, "force: code 11 takes member 2");
        allowed = 3'b011;
        force_sel = 2'b01;
        expect_change(5, 2'd2, 2'd0, "force: code 01 takes member 0");

        // skewed bits around a clock edge, through 11 and through 00
        allowed = 3'b011;
        skew_force(2'b10, 1);
        edges(6);
        check(member == 2'd1, "force: 01 to 10 through 11 gives member 1 only");
        skew_force(2'b01, 0);
        edges(6);
        check(member == 2'd0, "force: 10 to 01 through 11 gives member 0 only");
        set_hot(1, 1);
        skew_force(2'b10, 0);
        edges(6);
        check(member == 2'd1, "force: 01 to 10 through 00 gives member 1 only");
        skew_force(2'b01, 1);
        edges(6);
        check(member == 2'd0, "force: 10 to 01 through 00 gives member 0 only");

        // a one-sample pulse of a code is never taken
        @(negedge clk);
        #(PERIOD / 2 - SKEW);
        force_sel = 2'b11;
        #(PERIOD);
        force_sel = 2'b01;
        edges(6);
        check(member == 2'd0, "force: a one-sample code is ignored");

        // select outputs for every member, slope and step
        allowed = 3'b111;
        for (int forced = 1; forced < 4; forced++) begin
            force_sel = 2'(forced);
            edges(5);
            check(member == 2'(forced - 1), $sformatf("selects: forced member %0d", forced - 1));
            for (int code = 0; code < 16; code++) begin
                slope = 4'(code);
                settle();
                check(ptat_sel == 5'(8 * (forced - 1) + code),
                      $sformatf("selects: ptat_sel for member %0d slope %0d", forced - 1, code));
            end
            for (int code = 0; code < 8; code++) begin
                step0 = 3'(code);
                step1 = 3'(7 - code);
                step2 = 3'((code + 3) % 8);
                settle();
                check(fb_sel == {2'(forced - 1),
                                 forced == 1 ? step0 : (forced == 2 ? step1 : step2)},
                      $sformatf("selects: fb_sel for member %0d step code %0d", forced - 1, code));
            end
        end
        slope = 4'd8;
        step0 = 3'd4;
        step1 = 3'd4;
        step2 = 3'd4;

        // every ordered member change, with SLOPE[3] low and high
        for (int high = 0; high < 2; high++) begin
            slope = high ? 4'd8 : 4'd7;
            settle();
            for (int turn = 0; turn < 7; turn++) begin
                force_sel = CHANGES[13 - 2 * turn -: 2];
                edges(5);
                check(member == force_sel - 2'd1 && selects_ok(),
                      $sformatf("changes: forced member %0d at slope %0d", force_sel - 2'd1, slope));
            end
        end
        slope = 4'd8;

        // back to automatic
        allowed = 3'b110;
        force_sel = 2'b10;
        edges(5);
        set_hot(1, 1);
        force_sel = 2'b00;
        edges(3);
        check(member == 2'd1, "force: release keeps the forced member at first");
        edges(6);
        check(member == 2'd2, "force: release returns to the comparators");
        allowed = 3'b111;

        // reset while running
        start(0, 1);
        force_sel = 2'b11;
        edges(5);
        check(member == 2'd2, "reset: forced member 2 before reset");
        force_sel = 2'b00;
        en = 0;
        settle();
        check(member == 2'd1 && selects_ok(), "reset: en low returns to the raw decode at once");
        en = 1;
        edges(3);
        check(member == 2'd1, "reset: forced state cleared by en");
        force_sel = 2'b01;
        set_hot(1, 1);
        edges(5);
        check(member == 2'd0, "reset: forced member 0 before core_ok falls");
        core_ok = 0;
        settle();
        check(member == 2'd2 && selects_ok(), "reset: core_ok low returns to the raw decode");
        force_sel = 2'b00;
        core_ok = 1;
        edges(3);
        check(member == 2'd2 && selects_ok(), "reset: acquired member 2 after core_ok");
        edges(6);
        check(member == 2'd2 && selects_ok(), "reset: no unknown and no stale state");

        // The acquisition sample is taken on the falling edge, so a change
        // between that edge and the load reaches the register one edge later.
        allowed = 3'b111;
        core_ok = 0;
        set_hot(0, 0);
        core_ok = 1;
        @(negedge clk);
        #(PERIOD / 4);
        hot52 = 1;
        hot17 = 1;
        @(posedge clk);
        settle();
        check(member == 2'd0, "acquisition: a change after the falling edge waits for the next load");
        edges(1);
        check(member == 2'd2, "acquisition: the second load takes it");

        // Samples taken before release do not count: released between a
        // falling and a rising edge, the register waits for the next sample.
        core_ok = 0;
        set_hot(1, 1);
        edges(2);
        @(negedge clk);
        #(PERIOD / 4);
        core_ok = 1;
        set_hot(0, 1);
        @(posedge clk);
        settle();
        check(member == 2'd1, "acquisition: no load without a sample taken after release");
        set_hot(1, 1);
        check(member == 2'd2, "acquisition: raw decode until the first valid sample");
        edges(1);
        set_hot(0, 0);
        check(member == 2'd2, "acquisition: first load takes the sample after release");

        // every settled output in the running phases
        check(watched > 20, $sformatf("monitor: saw %0d output changes", watched));
        check(violated == 0, $sformatf("monitor: %0d settled outputs outside the allowed set",
                                       violated));

        $display("note: transients outside members 0 to 2: MEMBER %0d, fb_sel %0d, ptat_sel %0d",
                 member_transients, feedback_transients, ptat_transients);
        check(member_transients == 0, "transients: MEMBER never reads 3");
        check(feedback_transients == 0, "transients: member field of fb_sel never reads 3");
        check(ptat_transients == 0, "transients: ptat_sel stays on a member tap");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "controller testbench failed");
        $finish;
    end

    // guard against a hung sequence
    initial begin
        #(PERIOD * 2000);
        $display("FAIL: sequence did not finish");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "controller testbench timed out");
    end

endmodule
