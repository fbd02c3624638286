// ------------------------------------------------------------------------------
// dies_tb.sv   insertion readings and trimmed sweeps of model dies
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module dies_tb;

`include "fit_supply.svh"

    localparam real HALF_PERIOD = 1.0e9 / 32768.0 / 2.0;
    localparam real LOW         = -20.0;
    localparam int  SPAN        = 105;
    localparam real INSERTION_LOW  = 27.0;
    localparam real INSERTION_HIGH = 70.0;

    localparam int  FIRST        = -2000;       // ramp ends, hundredths of a C
    localparam int  LAST         = 8500;
    localparam real FINE_DWELL   = 20000.0;     // ns
    localparam real COARSE_DWELL = 10000.0;
    localparam real SETTLE       = 40000.0;     // 16 VTAP time constants

    real        vdd = SUPPLY, vss = 0.0, vref;
    logic       en = 1'bx, clk = 1'b0;
    logic [1:0] force_sel = 2'd0, member;
    logic [3:0] slope = 4'd8;
    logic [6:0] level = 7'd64;
    logic [2:0] step0 = 3'd4, step1 = 3'd4, step2 = 3'd4;

    bgr_model #(
`include "fit_parameters.svh"
    ) dut (
        .VDD(vdd), .VSS(vss), .EN(en), .CLK(clk), .SENSE(vref), .FORCE(force_sel),
        .SLOPE(slope), .LEVEL(level), .STEP0(step0), .STEP1(step1), .STEP2(step2),
        .VREF(vref), .MEMBER(member));

    always #(HALF_PERIOD) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Ramp monitors
    // ---------------------------------------------------------------------------

    int    die;
    bit    ramping = 1'b0;
    string direction = "up";

    always @(dut.hot17)
        if (ramping) $display("trip %0d hot17 %s %.3f", die, dut.hot17 ? "rise" : "fall", dut.temperature);

    always @(dut.hot52)
        if (ramping) $display("trip %0d hot52 %s %.3f", die, dut.hot52 ? "rise" : "fall", dut.temperature);

    always @(member)
        if (ramping) $display("member %0d %s %0d %.3f", die, direction, member, dut.temperature);

    // ---------------------------------------------------------------------------
    // Steps of one die
    // ---------------------------------------------------------------------------

    task automatic start_die();
        en = 1'b0;
        #1000;
        en = 1'b1;
        wait (dut.core_ok === 1'b1);
        repeat (4) @(posedge clk);
    endtask

    task automatic force_member(input int which);
        force_sel = 2'(which + 1);
        repeat (8) @(posedge clk);
        #1000;
        if (member !== 2'(which))
            $display("fault %0d member %0d while member %0d is forced", die, member, which);
    endtask

    task automatic readings();
        for (int which = 0; which < 3; which++) begin
            force_member(which);
            dut.temperature = INSERTION_LOW;
            #(SETTLE);
            $display("reading %0d %0d %0d %.9f", die, which, int'(INSERTION_LOW), vref);
            dut.temperature = INSERTION_HIGH;
            #(SETTLE);
            $display("reading %0d %0d %0d %.9f", die, which, int'(INSERTION_HIGH), vref);
        end
        force_sel = 2'd0;
    endtask

    task automatic forced_sweeps();
        for (int which = 0; which < 3; which++) begin
            force_member(which);
            for (int k = 0; k <= SPAN; k++) begin
                dut.temperature = LOW + k;
                #(SETTLE);
                $display("forced %0d %0d %0d %.9f", die, which, int'(LOW) + k, vref);
            end
        end
    endtask

    // The ramps move 0.01 C every 20 us (0.5 C/ms) from 6 C below to 6 C
    // above each trigger, so the member follows a trip within about 0.1 C and
    // a trip resolves to 0.01 C. Elsewhere they move ten times as fast, because
    // the clock edges there cost run time and decide nothing.
    function automatic bit near_trigger(input int hundredths);
        return (hundredths >= 1100 && hundredths <= 2300) || (hundredths >= 4600 && hundredths <= 5800);
    endfunction

    task automatic ramp(input string towards);
        int position, stride;
        direction = towards;
        position  = towards == "up" ? FIRST : LAST;
        forever begin
            dut.temperature = real'(position) / 100.0;
            #1;
            if (position % 100 == 0)
                $display("auto %0d %s %0d %.9f %0d", die, towards, position / 100, vref, member);
            stride = near_trigger(position) || position % 5 != 0 ? 1 : 5;
            #(stride == 1 ? FINE_DWELL - 1.0 : COARSE_DWELL - 1.0);
            if (towards == "up" ? position >= LAST : position <= FIRST)
                break;
            position += towards == "up" ? stride : -stride;
        end
    endtask

    // The controller takes the die's state afresh from the ramp start at
    // -20 C, where member 0 must be active before the first step.
    task automatic trimmed_sweeps();
        dut.temperature = LOW;
        start_die();
        forced_sweeps();
        force_sel = 2'd0;
        dut.temperature = LOW;
        repeat (16) @(posedge clk);
        if (member !== 2'd0)
            $display("fault %0d member %0d at the start of the ramp", die, member);
        ramping = 1'b1;
        ramp("up");
        ramp("down");
        ramping = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Dies from the file
    // ---------------------------------------------------------------------------
    // A line holds the die's number, vo_error, tap_error, offset17, offset52
    // and its codes SLOPE, LEVEL, STEP0, STEP1 and STEP2.

    string path, mode;
    int    handle, fields, dies = 0;

    initial begin
        real vo_error, tap_error, offset17, offset52;
        int  slope_code, level_code, step0_code, step1_code, step2_code;

        if (!$value$plusargs("dies=%s", path) || !$value$plusargs("mode=%s", mode)) begin
            $display("fault 0 +dies and +mode are needed");
            $finish;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("fault 0 cannot open %s", path);
            $finish;
        end

        dut.temperature = LOW;
        #100 en = 1'b0;
        #1000 en = 1'b1;
        wait (dut.core_ok === 1'b1);

        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%d %f %f %f %f %d %d %d %d %d\n", die, vo_error, tap_error,
                             offset17, offset52, slope_code, level_code, step0_code, step1_code,
                             step2_code);
            if (fields != 10) begin
                $display("fault %0d unreadable die line, %0d fields", die, fields);
                $finish;
            end
            dut.vo_error  = vo_error;
            dut.tap_error = tap_error;
            dut.offset17  = offset17;
            dut.offset52  = offset52;
            slope = 4'(slope_code);
            level = 7'(level_code);
            step0 = 3'(step0_code);
            step1 = 3'(step1_code);
            step2 = 3'(step2_code);

            if (mode == "insertion")
                readings();
            else
                trimmed_sweeps();
            $display("die %0d done", die);
            dies++;
        end
        $fclose(handle);
        $display("run done %0d", dies);
        $finish;
    end

endmodule
