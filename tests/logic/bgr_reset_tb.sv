// ------------------------------------------------------------------------------
// bgr_reset_tb.sv   unknown outputs of the model at and after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bgr_reset_tb;

    localparam real PERIOD      = 31250.0;    // 32 kHz
    localparam real QUARTER     = PERIOD / 4;
    localparam real GRID        = 500.0;      // judging interval
    localparam real SENSE_DELAY = 100.0;
    localparam int  CYCLE_LIMIT = 400;
    localparam int  PRINT_LIMIT = 40;

`ifdef GATE
    localparam real SETTLE = 20.0;
`else
    localparam real SETTLE = 0.5;
`endif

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
    // Judging
    // ---------------------------------------------------------------------------
    // Every output is judged on a fixed grid and SETTLE after each reset
    // edge. Each unknown output of a sample counts once. Outputs before the
    // first EN low are counted apart and are not failures, because EN is
    // unknown there.

    bit applied  = 0;
    int samples  = 0;
    int unknowns = 0;
    int early    = 0;
    int printed  = 0;

    task automatic judge(input string when);
        int    count;
        string names;
        count = 0;
        names = "";
        if ((^MEMBER) === 1'bx) begin
            count++;
            names = {names, " MEMBER"};
        end
        if ((^dut.ptat_sel) === 1'bx) begin
            count++;
            names = {names, " ptat_sel"};
        end
        if ((^dut.fb_sel) === 1'bx) begin
            count++;
            names = {names, " fb_sel"};
        end
        if (!(VREF == VREF) || VREF > 10.0 || VREF < -10.0) begin
            count++;
            names = {names, " VREF"};
        end
        if (!applied)
            early += count;
        else begin
            samples++;
            unknowns += count;
            if (count > 0 && printed < PRINT_LIMIT) begin
                printed++;
                $display("FAIL at %t: unknown%s %s (MEMBER %b, ptat_sel %b, fb_sel %b, VREF %f)",
                         $realtime, names, when, MEMBER, dut.ptat_sel, dut.fb_sel, VREF);
            end
        end
    endtask

    wire released = EN === 1'b1 && dut.core_ok === 1'b1;

    always #(GRID) judge("on the grid");

    always @(negedge released) begin
        #(SETTLE);
        judge("after reset");
    end

    always @(posedge released) begin
        #(SETTLE);
        judge("after release");
    end

    always @(posedge CLK) begin
        #(SETTLE);
        judge("after a rising edge");
    end

    // guard against a hung sequence
    int cycles = 0;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("FAIL: sequence did not finish within %0d clock cycles", CYCLE_LIMIT);
            $fatal(1, "reset test timed out");
        end
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
        #(QUARTER);
    endtask

    // EN low for `low` ns, then high until `count` edges have passed
    task automatic pulse(input real low, input int count);
        EN = 1'b0;
        #(low);
        EN = 1'b1;
        edges(count);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // EN unknown with the supply down, then EN low, then the supply ramp
        #100.0;
        judge("with EN unknown");
        EN = 1'b0;
        applied = 1;
        #(SETTLE);
        judge("at the first EN low");
        for (int i = 1; i <= 18; i++) begin
            VDD = 0.1 * i;
            #500.0;
        end

        // start at each member's temperature, FORCE released
        dut.temperature = 27.0;
        edges(1);
        EN = 1'b1;
        edges(6);
        dut.temperature = 60.0;
        pulse(1000.0, 6);
        dut.temperature = 5.0;
        pulse(PERIOD, 6);

        // reset in a forced state, FORCE held through reset
        FORCE = 2'b11;
        edges(6);
        pulse(2000.0, 8);
        FORCE = 2'b10;
        dut.temperature = 60.0;
        edges(3);
        pulse(1.0, 8);

        // EN high for less than the core_ok delay
        FORCE = 2'b00;
        EN = 1'b0;
        edges(1);
        EN = 1'b1;
        #(10000.0);
        EN = 1'b0;
        edges(2);
        EN = 1'b1;
        edges(4);

        // supply dips below the lowest working supply
        VDD = 1.4;
        #(3000.0);
        VDD = 1.8;
        edges(4);
        VDD = 1.0;
        #(PERIOD);
        VDD = 1.8;
        edges(4);

        // release 1 ns either side of each clock edge
        for (int i = 0; i < 4; i++) begin
            EN = 1'b0;
            @(negedge CLK);
            #(PERIOD - 25000.0 + (i % 2 ? 1.0 : -1.0) + (i / 2) * PERIOD / 2);
            EN = 1'b1;
            edges(4);
        end

        // EN low with the supply down, then both up
        EN  = 1'b0;
        VDD = 0.0;
        edges(1);
        VDD = 1.8;
        EN  = 1'b1;
        edges(4);

        if (samples < 500) begin
            $display("FAIL: only %0d samples judged", samples);
            $fatal(1, "reset test judged too few samples");
        end
        $display("note: %0d unknown outputs before the first EN low", early);
        $display("reset: %0d samples, %0d unknown outputs", samples, unknowns);
        $finish;
    end

endmodule
