// ------------------------------------------------------------------------------
// bgr_logic_tb.sv   controller checks around the real-number model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bgr_logic_tb;

    localparam real PERIOD      = 31250.0;    // 32 kHz
    localparam real QUARTER     = PERIOD / 4;
    localparam real SKEW        = 0.5;        // FORCE bits 1 ns apart about an edge
    localparam real SENSE_DELAY = 100.0;
    localparam int  CYCLE_LIMIT = 5000;
    localparam int  PRINT_LIMIT = 60;

    // The gate netlist runs with unit delays, so its outputs move in steps of
    // 1 ns. Outputs are judged once they have held for SETTLE.
`ifdef GATE
    localparam real SETTLE = 20.0;
`else
    localparam real SETTLE = 0.5;
`endif

    // temperatures clear of both trips and their hysteresis
    localparam real COLD = 5.0;
    localparam real WARM = 35.0;
    localparam real HOT  = 65.0;

    real        VDD = 0.0, VSS = 0.0;
    wire real   VREF;
    logic       EN = 1'bx, CLK = 1'b0;
    logic [1:0] FORCE = 2'b00;
    logic [3:0] SLOPE = 4'd8;
    logic [6:0] LEVEL = 7'd64;
    logic [2:0] STEP0 = 3'd4, STEP1 = 3'd4, STEP2 = 3'd4;
    wire  [1:0] MEMBER;

    // SENSE follows VREF through an inertial delay. The model's VREF follows
    // the select trees at once, without the VTAP low-pass, so the unit-delay
    // glitches of the gate netlist would otherwise close a zero-time loop
    // through the comparators while the member follows them directly.
    wire real   SENSE;

    assign #(SENSE_DELAY) SENSE = VREF;

    bgr_model dut (
        .VDD(VDD), .VSS(VSS), .EN(EN), .CLK(CLK), .SENSE(SENSE), .FORCE(FORCE),
        .SLOPE(SLOPE), .LEVEL(LEVEL), .STEP0(STEP0), .STEP1(STEP1), .STEP2(STEP2),
        .VREF(VREF), .MEMBER(MEMBER));

    always #(PERIOD / 2) CLK = ~CLK;

    // ---------------------------------------------------------------------------
    // Tally
    // ---------------------------------------------------------------------------

    int passed = 0, failed = 0, printed = 0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            if (printed < PRINT_LIMIT) begin
                printed++;
                $display("FAIL at %t: %s (MEMBER %b, ptat_sel %b, fb_sel %b, FORCE %b, VREF %.6f)",
                         $realtime, what, MEMBER, dut.ptat_sel, dut.fb_sel, FORCE, VREF);
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Output rules
    // ---------------------------------------------------------------------------

    function automatic logic [1:0] decode(input logic hot52, input logic hot17);
        return hot52 & hot17 ? 2'd2 : (hot52 | hot17 ? 2'd1 : 2'd0);
    endfunction

    // Unknowns are found by reduction, because $isunknown inside a function
    // always reads true in this Icarus release.
    function automatic bit selects_ok();
        logic [2:0] step;
        if ((^{MEMBER, dut.ptat_sel, dut.fb_sel}) === 1'bx || MEMBER == 2'd3)
            return 0;
        step = MEMBER == 2'd0 ? STEP0 : (MEMBER == 2'd1 ? STEP1 : STEP2);
        return int'(dut.ptat_sel) == 8 * int'(MEMBER) + int'(SLOPE) && dut.fb_sel == {MEMBER, step};
    endfunction

    function automatic bit vref_ok();
        return VREF == VREF && VREF > -10.0 && VREF < 10.0;
    endfunction

    // ---------------------------------------------------------------------------
    // Reference member sequence
    // ---------------------------------------------------------------------------
    // Rebuilt edge by edge from the comparator outputs, FORCE and reset as
    // the controller receives them.

    wire released = EN === 1'b1 && dut.core_ok === 1'b1;

    logic [1:0] register;                  // member register
    int         loads;                     // acquisition loads since release
    bit         sampled;                   // falling-edge sample since release
    logic [1:0] acquired;
    logic [1:0] call_1, call_2;            // comparator samples one and two edges back
    bit         usable_1, usable_2;
    bit         moved_1, moved_2;          // register changes one and two edges back
    logic [1:0] force_1, force_2, force_3; // FORCE samples one to three edges back
    logic [1:0] force_taken;
    logic [1:0] run_member;                // consecutive samples calling for one new member
    int         run_length;

    task automatic reference_reset();
        register    = 2'd0;
        loads       = 0;
        sampled     = 0;
        acquired    = 2'd0;
        call_1      = 2'd0;
        call_2      = 2'd0;
        usable_1    = 1;
        usable_2    = 1;
        moved_1     = 0;
        moved_2     = 0;
        force_1     = 2'b00;
        force_2     = 2'b00;
        force_3     = 2'b00;
        force_taken = 2'b00;
        run_member  = 2'd0;
        run_length  = 0;
    endtask

    initial reference_reset();

    always @(released) if (!released) reference_reset();

    always @(negedge CLK) if (released) begin
        acquired = decode(dut.hot52, dut.hot17);
        sampled  = 1;
    end

    always @(posedge CLK) if (released) begin
        logic [1:0] next;
        bit         started;

        started = loads > 0;
        next    = register;

        // acquisition, FORCE, then four agreeing samples
        if (loads < 2) begin
            run_length = 0;
            if (sampled) begin
                next = acquired;
                loads++;
            end
        end else if (force_taken != 2'b00) begin
            next       = force_taken - 2'd1;
            run_length = 0;
        end else if (!usable_2 || call_2 == register)
            run_length = 0;
        else begin
            if (run_length > 0 && call_2 == run_member)
                run_length++;
            else begin
                run_member = call_2;
                run_length = 1;
            end
            if (run_length == 4) begin
                next       = run_member;
                run_length = 0;
            end
        end

        // samples of this edge, blanked for two edges after a change
        call_2   = call_1;
        usable_2 = usable_1;
        call_1   = decode(dut.hot52, dut.hot17);
        usable_1 = !moved_1 && !moved_2;
        moved_2  = moved_1;
        moved_1  = started && next != register;

        // FORCE code seen on two samples, acting from the next edge
        if (force_2 == force_3)
            force_taken = force_2;
        force_3 = force_2;
        force_2 = force_1;
        force_1 = FORCE;

        register = next;
    end

    function automatic logic [1:0] expected_member();
        return released && loads > 0 ? register : decode(dut.hot52, dut.hot17);
    endfunction

    // ---------------------------------------------------------------------------
    // Monitors
    // ---------------------------------------------------------------------------
    // From the first EN low on, the outputs are judged after every clock edge
    // and whenever a value has held for SETTLE. Members outside `allowed` fail
    // as well.

    bit         reset_applied  = 0;
    logic [2:0] allowed        = 3'b111;
    int         watched        = 0;
    int         member_changes = 0;
    logic [1:0] settled_member = 2'd0;
    realtime    last_change    = 0;
    realtime    last_judged    = -1.0;

    task automatic judge(input string when);
        check(selects_ok() && vref_ok(), {"one member with consistent selects ", when});
        check(MEMBER === expected_member(), {"member against the reference sequence ", when});
        check(MEMBER !== 2'd3 && allowed[MEMBER] === 1'b1, {"member inside the allowed set ", when});
    endtask

    always @(posedge CLK) if (reset_applied) begin
        #(SETTLE);
        judge("after a rising edge");
    end

    always @(negedge CLK) if (reset_applied) begin
        #(SETTLE);
        judge("after a falling edge");
    end

    always @(MEMBER or dut.ptat_sel or dut.fb_sel or dut.hot17 or dut.hot52 or released
             or SLOPE or STEP0 or STEP1 or STEP2)
        if (reset_applied) begin
            last_change = $realtime;
            fork
                begin
                    #(SETTLE);
                    if ($realtime - last_change >= SETTLE && $realtime != last_judged) begin
                        last_judged = $realtime;
                        watched++;
                        judge("on a settled change");
                        if (MEMBER !== settled_member) begin
                            member_changes++;
                            settled_member = MEMBER;
                        end
                    end
                end
            join_none
        end

    // guard against a hung sequence
    int cycles = 0;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("FAIL: sequence did not finish within %0d clock cycles", CYCLE_LIMIT);
            $display("logic: %0d passed, %0d failed", passed, failed + 1);
            $fatal(1, "logic bench timed out");
        end
    end

    // ---------------------------------------------------------------------------
    // Stimulus helpers
    // ---------------------------------------------------------------------------
    // Stimulus moves a quarter period after a rising edge, away from every
    // sampling edge, unless a test places it otherwise.

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
        #(QUARTER);
    endtask

    task automatic settle();
        #(SETTLE + 1.0);
    endtask

    // after a step of VREF, which reaches the comparators through SENSE
    task automatic settle_sense();
        #(SENSE_DELAY + SETTLE + 1.0);
    endtask

    // after a code change, which reaches VREF through the VTAP low-pass
    task automatic settle_vref();
        #(16 * dut.VTAP_TAU);
    endtask

    task automatic set_temperature(input real value);
        dut.temperature = value;
        settle();
    endtask

    // EN low, then high at the given temperature, FORCE released. Returns
    // two edges after the second acquisition edge.
    task automatic restart(input real value);
        EN    = 1'b0;
        FORCE = 2'b00;
        dut.va_noise = 0.0;
        set_temperature(value);
        edges(1);
        EN = 1'b1;
        edges(5);
    endtask

    // The temperature moves for `samples` rising edges and returns. The
    // member must not move at all.
    task automatic excursion(input real home, input real away, input int samples, input string what);
        logic [1:0] start_member;
        int         changes;
        start_member = MEMBER;
        changes      = member_changes;
        set_temperature(away);
        edges(samples);
        set_temperature(home);
        edges(8);
        check(MEMBER == start_member && member_changes == changes, what);
    endtask

    // The temperature moves after edge N and stays. The member must hold
    // through edge N + count - 1 and take `to` on edge N + count.
    task automatic expect_change(input real value, input int count, input logic [1:0] to,
                                 input string what);
        logic [1:0] start_member;
        int         changes;
        start_member = MEMBER;
        changes      = member_changes;
        set_temperature(value);
        edges(count - 1);
        check(MEMBER == start_member && member_changes == changes, {what, ": held before"});
        edges(1);
        check(MEMBER == to && member_changes == changes + (to != start_member), {what, ": taken"});
    endtask

    // FORCE moves after edge N. The member must hold through edge N + 4 and
    // take `to` on edge N + 5.
    task automatic force_change(input logic [1:0] code, input logic [1:0] to, input string what);
        logic [1:0] start_member;
        start_member = MEMBER;
        FORCE        = code;
        settle();
        edges(4);
        check(MEMBER == start_member, {what, ": held for four edges"});
        edges(1);
        check(MEMBER == to, {what, ": taken on the fifth edge"});
    endtask

    // FORCE moves to `to` with its two bits 1 ns apart about a rising edge E,
    // bit `first` ahead of the edge. Returns a quarter period after E.
    task automatic skew_force(input logic [1:0] to, input int first);
        @(negedge CLK);
        #(PERIOD / 2 - SKEW);
        FORCE[first] = to[first];
        #(2 * SKEW);
        FORCE[1 - first] = to[1 - first];
        #(QUARTER - SKEW);
    endtask

    // noise source, fixed seed
    int seed = 17;

    function automatic real uniform();
        return real'($random(seed) % 1000) / 1000.0;
    endfunction

    // Linear temperature ramp in 1 us steps, with uniform noise at VA
    task automatic ramp(input real from, input real to, input real rate, input real noise);
        int steps;
        steps = int'((to > from ? to - from : from - to) / rate);
        for (int i = 0; i <= steps; i++) begin
            dut.temperature = from + (to > from ? 1.0 : -1.0) * rate * i;
            dut.va_noise    = noise * uniform();
            #1000.0;
        end
        dut.va_noise = 0.0;
        settle();
    endtask

    // Temperature held, VA noise every microsecond and new SLOPE and STEP
    // codes every 100 us
    task automatic chatter(input real value, input real noise, input int microseconds);
        dut.temperature = value;
        for (int i = 0; i < microseconds; i++) begin
            dut.va_noise = noise * uniform();
            if (i % 100 == 50) begin
                SLOPE = 4'($random(seed));
                STEP0 = 3'($random(seed));
                STEP1 = 3'($random(seed));
                STEP2 = 3'($random(seed));
            end
            #1000.0;
        end
        dut.va_noise = 0.0;
        SLOPE = 4'd8;
        STEP0 = 3'd4;
        STEP1 = 3'd4;
        STEP2 = 3'd4;
        settle_sense();
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        int   changes;
        real  level, previous;
        real  release_offset [4];

        $timeformat(-6, 3, " us", 0);

        // power-up with EN unknown, then EN low as the reset
        #100.0;
        VDD = 1.8;
        EN  = 1'b0;
        reset_applied = 1;
        settle();
        check(MEMBER == 2'd0 && selects_ok(), "power-up: EN low gives member 0");
        edges(2);
        check(MEMBER == 2'd0 && dut.core_ok === 1'b0, "power-up: held in reset by EN");

        // -----------------------------------------------------------------
        // Debounce
        // -----------------------------------------------------------------

        restart(WARM);
        check(MEMBER == 2'd1, "restart at 35 C: member 1");
        for (int n = 1; n <= 3; n++) begin
            excursion(WARM, HOT, n, $sformatf("debounce: %0d samples calling member 2 from 1", n));
            excursion(WARM, COLD, n, $sformatf("debounce: %0d samples calling member 0 from 1", n));
        end
        expect_change(HOT, 6, 2'd2, "debounce: member 1 to 2 on the fourth sample");
        edges(2);
        for (int n = 1; n <= 3; n++) begin
            excursion(HOT, WARM, n, $sformatf("debounce: %0d samples calling member 1 from 2", n));
            excursion(HOT, COLD, n, $sformatf("debounce: %0d samples calling member 0 from 2", n));
        end
        expect_change(WARM, 6, 2'd1, "debounce: member 2 to 1 on the fourth sample");
        edges(2);
        expect_change(COLD, 6, 2'd0, "debounce: member 1 to 0 on the fourth sample");
        edges(2);
        for (int n = 1; n <= 3; n++) begin
            excursion(COLD, WARM, n, $sformatf("debounce: %0d samples calling member 1 from 0", n));
            excursion(COLD, HOT, n, $sformatf("debounce: %0d samples calling member 2 from 0", n));
        end
        expect_change(HOT, 6, 2'd2, "debounce: member 0 to 2 on the fourth sample");
        edges(2);
        expect_change(COLD, 6, 2'd0, "debounce: member 2 to 0 on the fourth sample");
        edges(2);
        expect_change(WARM, 6, 2'd1, "debounce: member 0 to 1 on the fourth sample");
        edges(2);

        // interrupted and mixed runs
        changes      = member_changes;
        set_temperature(HOT);
        edges(3);
        set_temperature(WARM);
        edges(1);
        set_temperature(HOT);
        edges(3);
        set_temperature(WARM);
        edges(8);
        check(MEMBER == 2'd1 && member_changes == changes,
              "debounce: three samples, one back, three samples change nothing");
        set_temperature(HOT);
        edges(2);
        set_temperature(COLD);
        edges(2);
        set_temperature(WARM);
        edges(8);
        check(MEMBER == 2'd1 && member_changes == changes,
              "debounce: two samples for each of two members change nothing");
        set_temperature(HOT);
        edges(3);
        expect_change(COLD, 6, 2'd0, "debounce: a new candidate restarts the count");

        // -----------------------------------------------------------------
        // Blanking
        // -----------------------------------------------------------------
        // Member 0 was taken on the last edge, so the samples of the next
        // two edges are blanked.

        excursion(COLD, WARM, 5, "blanking: five samples right after a change, two blanked, change nothing");
        expect_change(WARM, 6, 2'd1, "blanking: member 0 to 1 before the reversal");
        expect_change(COLD, 8, 2'd0, "blanking: a reversal right after a change is taken on the eighth edge");
        edges(2);

        // the change at the second acquisition edge is blanked too
        EN = 1'b0;
        set_temperature(WARM);
        edges(1);
        EN = 1'b1;
        edges(2);
        check(MEMBER == 2'd1, "acquisition: first edge loads member 1");
        set_temperature(HOT);
        check(MEMBER == 2'd1, "acquisition: register drives the trees after the first edge");
        edges(1);
        check(MEMBER == 2'd2, "acquisition: second edge loads member 2");
        expect_change(WARM, 8, 2'd1, "blanking: a reversal after the acquisition change");

        // -----------------------------------------------------------------
        // FORCE
        // -----------------------------------------------------------------

        restart(WARM);
        force_change(2'b11, 2'd2, "force: code 11 from automatic member 1");
        force_change(2'b01, 2'd0, "force: code 01 from forced member 2");
        force_change(2'b10, 2'd1, "force: code 10 from forced member 0");
        force_change(2'b11, 2'd2, "force: code 11 from forced member 1");

        // every code from every automatic member, and the release
        for (int member = 0; member < 3; member++)
            for (int code = 1; code < 4; code++) begin
                logic [1:0] forced;
                real        value;
                forced = MEMBER;
                value  = member == 0 ? COLD : (member == 1 ? WARM : HOT);
                FORCE  = 2'b00;
                if (forced != 2'(member))
                    expect_change(value, 8, 2'(member),
                                  $sformatf("force: release from member %0d to the comparators' member %0d",
                                            forced, member));
                else begin
                    set_temperature(value);
                    edges(8);
                    check(MEMBER == 2'(member),
                          $sformatf("force: release keeps member %0d", member));
                end
                edges(2);
                force_change(2'(code), 2'(code - 1),
                             $sformatf("force: code %0d from automatic member %0d", code, member));
            end

        // FORCE wins over a debounce run in progress and holds against the comparators
        FORCE = 2'b00;
        expect_change(WARM, 8, 2'd1, "force: release from member 2 to 1");
        edges(2);
        allowed = 3'b011;
        dut.temperature = HOT;
        force_change(2'b01, 2'd0, "force: code 01 wins over a debounce run for member 2");
        edges(20);
        check(MEMBER == 2'd0, "force: member 0 holds at 65 C");

        // FORCE wins inside the blanking window
        allowed = 3'b111;
        FORCE = 2'b00;
        expect_change(HOT, 8, 2'd2, "force: release from member 0 to 2");
        force_change(2'b10, 2'd1, "force: code 10 right after a change, inside the blanking window");

        // FORCE taken on an edge whose comparator sample is blanked
        set_temperature(WARM);
        FORCE = 2'b00;
        edges(8);
        check(MEMBER == 2'd1, "force: released at 35 C on member 1");
        set_temperature(HOT);
        edges(4);
        FORCE = 2'b01;
        edges(2);
        check(MEMBER == 2'd2, "force: debounced change to member 2 ahead of code 01");
        edges(2);
        check(MEMBER == 2'd2, "force: code 01 not yet taken two edges after the change");
        edges(1);
        check(MEMBER == 2'd0, "force: code 01 taken three edges after a change, its sample blanked");
        force_change(2'b10, 2'd1, "force: code 10 from forced member 0");

        // FORCE holds against chattering comparators
        allowed = 3'b010;
        chatter(17.0, 4.0e-3, 1500);
        check(MEMBER == 2'd1, "force: member 1 holds against chattering comparators at 17 C");
        allowed = 3'b111;

        // a code seen on one sample is ignored
        changes      = member_changes;
        @(posedge CLK);
        #(PERIOD - 100.0);
        FORCE = 2'b11;
        #(200.0);
        FORCE = 2'b10;
        edges(8);
        check(MEMBER == 2'd1 && member_changes == changes, "force: a code seen on one sample is ignored");

        // a code seen on two samples is taken
        @(posedge CLK);
        #(PERIOD - 100.0);
        FORCE = 2'b11;                 // samples at edges E and E + 1
        @(posedge CLK);
        #(PERIOD + 100.0);
        FORCE = 2'b10;
        #(QUARTER - 100.0);
        edges(2);
        check(MEMBER == 2'd1, "force: a code seen on two samples, not yet taken at E + 3");
        edges(1);
        check(MEMBER == 2'd2, "force: a code seen on two samples, taken at E + 4");
        edges(1);
        check(MEMBER == 2'd2, "force: a code seen on two samples, held at E + 5");
        edges(1);
        check(MEMBER == 2'd1, "force: the code after it, taken at E + 6");

        // codes that alternate on every sample are never taken
        changes      = member_changes;
        for (int i = 0; i < 10; i++) begin
            FORCE = i % 2 ? 2'b11 : 2'b01;
            edges(1);
        end
        check(MEMBER == 2'd1 && member_changes == changes,
              "force: codes alternating on every sample are ignored");
        force_change(2'b01, 2'd0, "force: code 01 after the alternation");

        // skewed bits: only the old and the new member may appear
        dut.temperature = HOT;
        allowed = 3'b011;
        skew_force(2'b10, 1);
        edges(4);
        check(MEMBER == 2'd0, "force: 01 to 10 through 11, held for four edges");
        edges(1);
        check(MEMBER == 2'd1, "force: 01 to 10 through 11, taken on the fifth edge");
        skew_force(2'b01, 0);
        edges(4);
        check(MEMBER == 2'd1, "force: 10 to 01 through 11, held for four edges");
        edges(1);
        check(MEMBER == 2'd0, "force: 10 to 01 through 11, taken on the fifth edge");
        skew_force(2'b10, 0);
        edges(4);
        check(MEMBER == 2'd0, "force: 01 to 10 through 00, held for four edges");
        edges(1);
        check(MEMBER == 2'd1, "force: 01 to 10 through 00, taken on the fifth edge");
        skew_force(2'b01, 1);
        edges(4);
        check(MEMBER == 2'd1, "force: 10 to 01 through 00, held for four edges");
        edges(1);
        check(MEMBER == 2'd0, "force: 10 to 01 through 00, taken on the fifth edge");

        // automatic to forced member 2 and back, through 01 and 10
        allowed = 3'b111;
        FORCE = 2'b00;
        expect_change(WARM, 8, 2'd1, "force: release from member 0 to 1");
        edges(2);
        for (int first = 0; first < 2; first++) begin
            allowed = 3'b110;
            skew_force(2'b11, first);
            edges(4);
            check(MEMBER == 2'd1, $sformatf("force: 00 to 11 through %b, held for four edges",
                                            first ? 2'b10 : 2'b01));
            edges(1);
            check(MEMBER == 2'd2, $sformatf("force: 00 to 11 through %b, taken on the fifth edge",
                                            first ? 2'b10 : 2'b01));
            edges(2);
            skew_force(2'b00, first);
            edges(7);
            check(MEMBER == 2'd2, $sformatf("force: 11 to 00 through %b, forced member kept",
                                            first ? 2'b01 : 2'b10));
            edges(1);
            check(MEMBER == 2'd1, $sformatf("force: 11 to 00 through %b, comparators taken on the eighth edge",
                                            first ? 2'b01 : 2'b10));
            edges(2);
        end
        allowed = 3'b111;

        // -----------------------------------------------------------------
        // Reset
        // -----------------------------------------------------------------

        // EN low in a forced state, FORCE held through reset
        force_change(2'b11, 2'd2, "reset: code 11 held EN falls");
        EN = 1'b0;
        settle();
        check(MEMBER == 2'd0 && selects_ok(), "reset: EN low takes member 0 at once, comparators unpowered");
        edges(2);
        EN = 1'b1;
        settle();
        check(MEMBER == 2'd0 && dut.core_ok === 1'b0, "reset: member 0 until core_ok");
        wait (dut.core_ok === 1'b1);
        settle_sense();
        check(MEMBER == 2'd1, "reset: comparators followed directly after core_ok");
        repeat (4) @(posedge CLK);
        settle();
        check(MEMBER == 2'd1, "reset: acquired member 1 on the fourth edge after release");
        @(posedge CLK);
        settle();
        check(MEMBER == 2'd2, "reset: FORCE held through reset taken on the fifth edge after release");
        FORCE = 2'b00;
        edges(12);
        check(MEMBER == 2'd1, "reset: comparators after the release of FORCE");

        // short EN low pulse during a debounce run
        set_temperature(HOT);
        edges(2);
        EN = 1'b0;
        settle();
        check(MEMBER == 2'd0, "reset: 1 us EN pulse takes member 0");
        #(1000.0);
        EN = 1'b1;
        wait (dut.core_ok === 1'b1);
        settle_sense();
        check(MEMBER == 2'd2, "reset: comparators followed after a 1 us EN pulse");
        edges(4);
        check(MEMBER == 2'd2, "reset: member 2 acquired after a 1 us EN pulse");

        // EN high for less than the core_ok delay
        EN = 1'b0;
        edges(1);
        EN = 1'b1;
        #(10000.0);
        EN = 1'b0;
        edges(2);
        check(MEMBER == 2'd0 && dut.core_ok === 1'b0, "reset: a 10 us EN pulse never releases the controller");

        // supply dip below the lowest working supply
        EN = 1'b1;
        edges(4);
        check(MEMBER == 2'd2, "reset: member 2 held the supply dip");
        VDD = 1.4;
        settle();
        check(MEMBER == 2'd0 && dut.core_ok === 1'b0, "reset: supply dip takes member 0");
        #(3000.0);
        VDD = 1.8;
        edges(4);
        check(MEMBER == 2'd2, "reset: member 2 acquired after the supply dip");

        // releases 1 ns either side of each clock edge, the temperature
        // moving between release and the next falling edge
        release_offset[0] = -1.0;
        release_offset[1] =  1.0;
        release_offset[2] = PERIOD / 2 - 1.0;
        release_offset[3] = PERIOD / 2 + 1.0;
        for (int i = 0; i < 4; i++) begin
            EN = 1'b0;
            set_temperature(i % 2 ? COLD : WARM);
            @(negedge CLK);
            #(PERIOD - 25000.0 + release_offset[i]);
            EN = 1'b1;
            wait (dut.core_ok === 1'b1);
            #(2.0);
            dut.temperature = i % 2 ? WARM : HOT;
            edges(4);
            check(MEMBER == (i % 2 ? 2'd1 : 2'd2),
                  $sformatf("acquisition: release %.0f ns from a falling edge, member taken from the comparators",
                            release_offset[i]));
        end

        // -----------------------------------------------------------------
        // Code to tap mapping
        // -----------------------------------------------------------------

        for (int member = 0; member < 3; member++) begin
            FORCE = 2'(member + 1);
            edges(6);
            check(MEMBER == 2'(member), $sformatf("code: forced member %0d", member));
            for (int code = 0; code < 16; code++) begin
                SLOPE = 4'(code);
                settle();
                check(int'(dut.ptat_sel) == 8 * member + code,
                      $sformatf("code: ptat_sel of member %0d at SLOPE %0d", member, code));
            end
            SLOPE = 4'd8;
            previous = 0.0;
            for (int code = 0; code < 8; code++) begin
                STEP0 = member == 0 ? 3'(code) : 3'(code + 3);
                STEP1 = member == 1 ? 3'(code) : 3'(code + 5);
                STEP2 = member == 2 ? 3'(code) : 3'(7 - code);
                settle_vref();
                check(dut.fb_sel == {2'(member), 3'(code)},
                      $sformatf("code: fb_sel of member %0d at STEP %0d", member, code));
                check(code == 0 || VREF > previous,
                      $sformatf("code: VREF rises with STEP %0d of member %0d", code, member));
                previous = VREF;
            end
            level = VREF;
            for (int code = 0; code < 8; code++) begin
                if (member != 0) STEP0 = 3'(code);
                if (member != 1) STEP1 = 3'(code);
                if (member != 2) STEP2 = 3'(code);
                settle_vref();
                check(VREF > level - 1e-6 && VREF < level + 1e-6 && dut.fb_sel == {2'(member), 3'd7},
                      $sformatf("code: STEP %0d of the other members leaves member %0d's tap", code, member));
            end
            STEP0 = 3'd4;
            STEP1 = 3'd4;
            STEP2 = 3'd4;
        end

        // -----------------------------------------------------------------
        // Temperature ramps and noise
        // -----------------------------------------------------------------

        restart(WARM);
        check(MEMBER == 2'd1, "ramp: start at 35 C");
        changes      = member_changes;
        allowed = 3'b110;
        ramp(WARM, 70.0, 0.01, 0.0);
        edges(8);
        check(MEMBER == 2'd2 && member_changes == changes + 1, "ramp: 35 to 70 C, one handover to member 2");
        changes      = member_changes;
        allowed = 3'b111;
        ramp(70.0, -10.0, 0.01, 0.0);
        edges(8);
        check(MEMBER == 2'd0 && member_changes == changes + 2, "ramp: 70 to -10 C, handovers to 1 and 0");
        changes      = member_changes;
        allowed = 3'b011;
        ramp(-10.0, WARM, 0.01, 0.0);
        edges(8);
        check(MEMBER == 2'd1 && member_changes == changes + 1, "ramp: -10 to 35 C, one handover to member 1");
        allowed = 3'b111;

        ramp(WARM, 0.0, 0.02, 3.0e-3);
        edges(8);
        check(MEMBER == 2'd0, "ramp: 35 to 0 C with VA noise ends on member 0");
        ramp(0.0, 70.0, 0.02, 3.0e-3);
        edges(8);
        check(MEMBER == 2'd2, "ramp: 0 to 70 C with VA noise ends on member 2");

        allowed = 3'b110;
        chatter(52.0, 4.0e-3, 4000);
        allowed = 3'b111;
        dut.temperature = 17.0;
        edges(8);
        allowed = 3'b011;
        chatter(17.0, 4.0e-3, 4000);
        allowed = 3'b111;

        // -----------------------------------------------------------------
        // Tally
        // -----------------------------------------------------------------

        check(watched > 500, $sformatf("monitor: %0d settled changes judged", watched));
        $display("note: %0d settled output changes judged, %0d member changes, %0d clock cycles",
                 watched, member_changes, cycles);
        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
