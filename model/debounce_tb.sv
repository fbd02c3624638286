// ------------------------------------------------------------------------------
// debounce_tb.sv   member debounce and FORCE with noise on VA
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module debounce_tb;

`include "fit_supply.svh"
`include "fit_codes.svh"

    // The clock runs at 32.8 kHz, so that its edges fall on a 125 ns grid.
    // Noise, temperature and FORCE move half a grid step off it, so no
    // sample of the controller races a change of its inputs.
    localparam real HALF_PERIOD = 15250.0;
    localparam real PERIOD      = 2.0 * HALF_PERIOD;
    localparam real GRID        = 125.0;
    localparam real OFF_GRID    = 62.5;

    // noise bands, first-order low-pass each
    localparam real FAST_STEP   = 125.0;
    localparam real FAST_CORNER = 1.0e6;
    localparam real SLOW_STEP   = 5000.0;
    localparam real SLOW_CORNER = 1.0e3;

    // 0.001 C every 10 us (0.1 C/ms), over 5 C either side of a trigger
    localparam real RAMP_STEP  = 0.001;
    localparam real RAMP_DWELL = 10000.0;
    localparam real RAMP_HALF  = 5.0;

    localparam int TRIALS     = 12;     // FORCE trials in each controller state
    localparam int FORCE_EDGE = 8;      // edges until a FORCE code must show
    localparam int FORCE_HOLD = 8;      // edges it must then hold

    real        vdd = SUPPLY, vss = 0.0, vref;
    logic       en = 1'bx, clk = 1'b0;
    logic [1:0] force_sel = 2'd0, member;

    bgr_model #(
`include "fit_parameters.svh"
    ) dut (
        .VDD(vdd), .VSS(vss), .EN(en), .CLK(clk), .SENSE(vref), .FORCE(force_sel),
        .SLOPE(4'(SLOPE)), .LEVEL(7'(LEVEL)), .STEP0(3'(STEP0)), .STEP1(3'(STEP1)),
        .STEP2(3'(STEP2)), .VREF(vref), .MEMBER(member));

    always #(HALF_PERIOD) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Tally
    // ---------------------------------------------------------------------------

    int  passed = 0, failed = 0;
    bit  survey = 1'b0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Noise on VA
    // ---------------------------------------------------------------------------
    // Each band is white Gaussian noise through a first-order low-pass, scaled
    // so that its RMS is the band's RMS from the noise run.

    real    fast_rms = 0.0, slow_rms = 0.0, scale = 1.0;
    real    fast = 0.0, slow = 0.0;
    integer fast_seed = 1, slow_seed = 2, trial_seed = 3;

    initial begin
        real pole;
        pole = $exp(-2.0 * 3.141592653589793 * FAST_CORNER * FAST_STEP * 1.0e-9);
        fast = $dist_normal(fast_seed, 0, 1000000) / 1.0e6;
        #(OFF_GRID);
        forever begin
            fast = pole * fast + $sqrt(1.0 - pole * pole) * $dist_normal(fast_seed, 0, 1000000) / 1.0e6;
            dut.va_noise = scale * (fast_rms * fast + slow_rms * slow);
            #(FAST_STEP);
        end
    end

    initial begin
        real pole;
        pole = $exp(-2.0 * 3.141592653589793 * SLOW_CORNER * SLOW_STEP * 1.0e-9);
        slow = $dist_normal(slow_seed, 0, 1000000) / 1.0e6;
        #(OFF_GRID);
        forever begin
            #(SLOW_STEP);
            slow = pole * slow + $sqrt(1.0 - pole * pole) * $dist_normal(slow_seed, 0, 1000000) / 1.0e6;
        end
    end

    // ---------------------------------------------------------------------------
    // Samples and member changes
    // ---------------------------------------------------------------------------
    // history[k] is the comparator pair decoded at the k-th rising edge back.
    // A member taken at edge e rests on the synchronised samples of edges
    // e-5 to e-2.

    function automatic logic [1:0] decode(input logic hot52, input logic hot17);
        return {hot52 & hot17, hot52 ^ hot17};
    endfunction

    logic [1:0] history [8];
    logic [1:0] last_member;
    bit         watching = 1'b0, forcing = 1'b0;
    int         changes, reversals, toggles, short_changes;
    bit         left [4];
    string      watched;

    always @(posedge clk) begin
        for (int k = 7; k > 0; k--)
            history[k] = history[k - 1];
        history[0] = decode(dut.hot52, dut.hot17);
    end

    always @(negedge clk) begin
        if (en === 1'b1 && dut.ctrl.started === 1'b1)
            check(member !== 2'd3 && !$isunknown(member), "member 3 or unknown");
        if (watching && !forcing && member !== last_member) begin
            changes++;
            if (left[member])
                reversals++;
            left[last_member] = 1'b1;
            if (!(history[2] == member && history[3] == member && history[4] == member
                  && history[5] == member))
                short_changes++;
            $display("change %s %0d to %0d at %.3f C", watched, last_member, member, dut.temperature);
        end
        last_member = member;
    end

    always @(dut.hot17) if (watching && watched.substr(0, 4) == "hot17") toggles++;
    always @(dut.hot52) if (watching && watched.substr(0, 4) == "hot52") toggles++;

    // ---------------------------------------------------------------------------
    // Steps
    // ---------------------------------------------------------------------------

    task automatic settle(input int edges);
        repeat (edges) @(posedge clk);
        #(OFF_GRID);
    endtask

    task automatic restart(input real temp);
        dut.temperature = temp;
        en = 1'b0;
        #(10.0 * GRID);
        en = 1'b1;
        wait (dut.core_ok === 1'b1);
        #(OFF_GRID);
    endtask

    task automatic ramp(input real from, input real to);
        int count;
        count = $rtoi((to > from ? to - from : from - to) / RAMP_STEP + 0.5);
        for (int k = 0; k <= count; k++) begin
            dut.temperature = from + (to > from ? 1.0 : -1.0) * RAMP_STEP * k;
            #(RAMP_DWELL);
        end
    endtask

    // One slow crossing of a trigger. Exactly one member change must happen,
    // to the member next in the direction of the ramp, on four agreeing
    // samples, and no member that was left may return.
    task automatic crossing(input string name, input real trigger, input bit rising,
                            input int first, input int next);
        real from, to;
        from = rising ? trigger - RAMP_HALF : trigger + RAMP_HALF;
        to   = rising ? trigger + RAMP_HALF : trigger - RAMP_HALF;
        dut.temperature = from;
        settle(16);
        if (!survey)
            check(member == 2'(first), $sformatf("%s: member %0d before the crossing, %0d expected",
                                                 name, member, first));
        watched = name;
        changes = 0;
        reversals = 0;
        toggles = 0;
        short_changes = 0;
        for (int k = 0; k < 4; k++)
            left[k] = 1'b0;
        last_member = member;
        watching = 1'b1;
        ramp(from, to);
        settle(16);
        watching = 1'b0;
        $display("crossing %s changes %0d reversals %0d short %0d toggles %0d member %0d",
                 name, changes, reversals, short_changes, toggles, member);
        if (!survey) begin
            check(changes == 1, $sformatf("%s: %0d member changes", name, changes));
            check(reversals == 0, $sformatf("%s: %0d returns to a member left", name, reversals));
            check(short_changes == 0, $sformatf("%s: %0d changes before four agreeing samples",
                                                name, short_changes));
            check(member == 2'(next), $sformatf("%s: member %0d after the crossing, %0d expected",
                                                name, member, next));
        end
    endtask

    // ---------------------------------------------------------------------------
    // FORCE in each controller state
    // ---------------------------------------------------------------------------

    int tried_acquisition = 0, tried_counting = 0, tried_blanking = 0;

    function automatic string state();
        if (dut.ctrl.run !== 1'b1)
            return "acquisition";
        if (dut.ctrl.blank != 2'd0)
            return "blanking";
        if (dut.ctrl.count != 2'd0)
            return "counting";
        return "idle";
    endfunction

    // A delay of a whole number of nanoseconds inside the window, plus half a
    // nanosecond, so that FORCE never moves on a clock edge.
    task automatic random_wait(input real window);
        int span;
        span = $rtoi(window);
        #($unsigned($random(trial_seed)) % span + 0.5);
    endtask

    // The forced member is another than the one active. It must show within
    // FORCE_EDGE edges, whatever the debounce does meanwhile, and hold for
    // FORCE_HOLD edges after that.
    task automatic apply_force(input string wanted);
        logic [1:0] code;
        string      found;
        int         settled;

        code = 2'(($unsigned(member) + $unsigned($random(trial_seed)) % 2 + 1) % 3 + 1);
        found = state();
        forcing = 1'b1;
        force_sel = code;
        settled = 0;
        for (int edges = 1; edges <= FORCE_EDGE + FORCE_HOLD; edges++) begin
            @(negedge clk);
            if (member != code - 2'd1)
                settled = edges + 1;
        end
        $display("force %s code %0d in %s: member from edge %0d on", wanted, code, found, settled);
        if (found == wanted && found == "acquisition")
            tried_acquisition++;
        if (found == wanted && found == "counting")
            tried_counting++;
        if (found == wanted && found == "blanking")
            tried_blanking++;
        check(settled <= FORCE_EDGE, $sformatf("FORCE %0d applied in %s: member %0d from edge %0d",
                                               code, found, code - 2'd1, settled));
        force_sel = 2'd0;
        forcing = 1'b0;
        settle(16);
    endtask

    task automatic force_trials();
        for (int k = 0; k < TRIALS; k++) begin
            // acquisition: the first two edges after CORE_OK
            restart(35.0);
            random_wait(1.5 * PERIOD);
            apply_force("acquisition");

            // debounce counting: member 1 sees samples calling for member 0
            dut.temperature = 35.0;
            settle(16);
            dut.temperature = 5.0;
            wait (dut.ctrl.count != 2'd0);
            random_wait(1.5 * PERIOD);
            apply_force("counting");

            // blanking: the two edges after a member change
            dut.temperature = 35.0;
            settle(24);
            dut.temperature = 5.0;
            wait (member == 2'd0 && dut.ctrl.blank != 2'd0);
            random_wait(0.9 * PERIOD);
            apply_force("blanking");
        end
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        int seed;
        if (!$value$plusargs("fast_rms=%f", fast_rms) || !$value$plusargs("slow_rms=%f", slow_rms)
            || !$value$plusargs("scale=%f", scale) || !$value$plusargs("seed=%d", seed)) begin
            $display("FAIL: +fast_rms, +slow_rms, +scale and +seed are needed");
            $display("0 passed, 1 failed");
            $finish;
        end
        survey = $test$plusargs("survey");
        fast_seed = 3 * seed + 1;
        slow_seed = 3 * seed + 2;
        trial_seed = 3 * seed + 3;
        for (int k = 0; k < 8; k++)
            history[k] = 2'd0;

        dut.temperature = 17.0 - RAMP_HALF;
        #(100.0 + OFF_GRID) en = 1'b0;
        #(10.0 * GRID) en = 1'b1;
        wait (dut.core_ok === 1'b1);
        settle(8);

        crossing("hot17 rise", 17.0, 1'b1, 0, 1);
        dut.temperature = 52.0 - RAMP_HALF;
        crossing("hot52 rise", 52.0, 1'b1, 1, 2);
        crossing("hot52 fall", 52.0, 1'b0, 2, 1);
        dut.temperature = 17.0 + RAMP_HALF;
        crossing("hot17 fall", 17.0, 1'b0, 1, 0);

        force_trials();
        $display("force trials: acquisition %0d, counting %0d, blanking %0d",
                 tried_acquisition, tried_counting, tried_blanking);
        check(tried_acquisition >= TRIALS / 2, "FORCE not tried often enough in acquisition");
        check(tried_counting >= TRIALS / 2, "FORCE not tried often enough while counting");
        check(tried_blanking >= TRIALS / 2, "FORCE not tried often enough in blanking");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
