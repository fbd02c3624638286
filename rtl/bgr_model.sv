// ------------------------------------------------------------------------------
// bgr_model.sv   real-number model of the bandgap macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bgr_model #(
    // Member curves: VREF with nominal codes (SLOPE 8, LEVEL 64, STEP 4), as
    // a polynomial in (T - 35 C). The defaults are the plan's figures, a
    // parabola of -0.65 uV/C^2 about inflections at 2, 35 and 71 C.
    parameter real MEMBER0_A0 =  1.200 - 0.65e-6 * 33.0 * 33.0,
    parameter real MEMBER0_A1 = -2.0 * 0.65e-6 * 33.0,
    parameter real MEMBER0_A2 = -0.65e-6,
    parameter real MEMBER0_A3 =  0.0,
    parameter real MEMBER0_A4 =  0.0,
    parameter real MEMBER1_A0 =  1.200,
    parameter real MEMBER1_A1 =  0.0,
    parameter real MEMBER1_A2 = -0.65e-6,
    parameter real MEMBER1_A3 =  0.0,
    parameter real MEMBER1_A4 =  0.0,
    parameter real MEMBER2_A0 =  1.200 - 0.65e-6 * 36.0 * 36.0,
    parameter real MEMBER2_A1 =  2.0 * 0.65e-6 * 36.0,
    parameter real MEMBER2_A2 = -0.65e-6,
    parameter real MEMBER2_A3 =  0.0,
    parameter real MEMBER2_A4 =  0.0,

    // VBE of Q1 at VA on PTAT tap 16 as a cubic in (T - 35 C), and its
    // change per tap with the core current
    parameter real VBE_A0      =  0.690,
    parameter real VBE_A1      = -1.78e-3,
    parameter real VBE_A2      =  0.0,
    parameter real VBE_A3      =  0.0,
    parameter real VBE_PER_TAP =  0.0,

    // String ratios. The member tap sits MEMBER_EIGHTHSk eighths of a unit
    // above VSS at STEP 4, and LEVEL 64 picks tap LEVEL_TAPS of the SENSE
    // string, counted in units from VSS.
    parameter real MEMBER_EIGHTHS0 = 4826.0,
    parameter real MEMBER_EIGHTHS1 = 4774.0,
    parameter real MEMBER_EIGHTHS2 = 4716.0,
    parameter real LEVEL_TAPS      = 1087.0,

    // Comparators: threshold fraction of SENSE, and VTH - VA at the rising
    // and falling output edge
    parameter real THRESHOLD17 = (0.690 - 1.78e-3 * (17.0 - 35.0)) / 1.200,
    parameter real THRESHOLD52 = (0.690 - 1.78e-3 * (52.0 - 35.0)) / 1.200,
    parameter real TRIP17_RISE =  1.8e-3,
    parameter real TRIP17_FALL = -1.8e-3,
    parameter real TRIP52_RISE =  1.8e-3,
    parameter real TRIP52_FALL = -1.8e-3,

    // Start-up: lowest working supply, and CORE_OK after the bias is up
    parameter real VDD_MIN        = 1.50,
    parameter real CORE_OK_DELAY  = 25000.0,

    // VTAP low-pass in ns (500 kOhm and 5 pF), and the interval at which
    // VREF shows its state
    parameter real VTAP_TAU       = 2500.0,
    parameter real VTAP_UPDATE    = 100.0
) (
    input  real        VDD,
    input  real        VSS,
    input  logic       EN,
    input  logic       CLK,
    input  real        SENSE,
    input  logic [1:0] FORCE,
    input  logic [3:0] SLOPE,
    input  logic [6:0] LEVEL,
    input  logic [2:0] STEP0,
    input  logic [2:0] STEP1,
    input  logic [2:0] STEP2,
    output real        VREF,
    output logic [1:0] MEMBER
);

    localparam real CENTRE = 35.0;

    // Die temperature in C, set by the testbench. The error terms stand for
    // one die's mismatch and the noise at VA, and are zero on the nominal die.
    real temperature  = 27.0;
    real vo_error     = 0.0;      // relative error of the core output
    real tap_error    = 0.0;      // PTAT weight error, in taps
    real offset17     = 0.0;      // comparator input offsets, V
    real offset52     = 0.0;
    real va_noise     = 0.0;      // added to VA, V

    // ---------------------------------------------------------------------------
    // Core
    // ---------------------------------------------------------------------------

    function automatic real member_curve(input int member, input real t);
        real x;
        x = t - CENTRE;
        case (member)
            0:       return MEMBER0_A0 + x * (MEMBER0_A1 + x * (MEMBER0_A2 + x * (MEMBER0_A3 + x * MEMBER0_A4)));
            1:       return MEMBER1_A0 + x * (MEMBER1_A1 + x * (MEMBER1_A2 + x * (MEMBER1_A3 + x * MEMBER1_A4)));
            default: return MEMBER2_A0 + x * (MEMBER2_A1 + x * (MEMBER2_A2 + x * (MEMBER2_A3 + x * MEMBER2_A4)));
        endcase
    endfunction

    function automatic real eighths(input int group);
        case (group)
            0:       return MEMBER_EIGHTHS0;
            1:       return MEMBER_EIGHTHS1;
            default: return MEMBER_EIGHTHS2;
        endcase
    endfunction

    function automatic real vbe(input real t);
        real x;
        x = t - CENTRE;
        return VBE_A0 + x * (VBE_A1 + x * (VBE_A2 + x * VBE_A3));
    endfunction

    // Core output in volts per eighth of the member string, at PTAT tap
    // `tap`. The members sit on taps 8, 16 and 24 with nominal SLOPE. The
    // PTAT term is the change per tap between members 0 and 2, and the bow
    // term is the part of the change that is not linear in the tap.
    function automatic real core(input real t, input real tap);
        real unit0, unit1, unit2, ptat, bow, offset;
        unit0  = member_curve(0, t) / eighths(0);
        unit1  = member_curve(1, t) / eighths(1);
        unit2  = member_curve(2, t) / eighths(2);
        ptat   = (unit2 - unit0) / 16.0;
        bow    = (unit2 - 2.0 * unit1 + unit0) / 128.0;
        offset = tap - 16.0;
        return unit1 + offset * ptat + offset * offset * bow;
    endfunction

    // ---------------------------------------------------------------------------
    // Supply, enable and start-up
    // ---------------------------------------------------------------------------

    logic powered;
    wire  core_ok;

    always @* powered = EN === 1'b1 && (VDD - VSS) >= VDD_MIN;

    // The delay is inertial, so a supply or EN pulse shorter than it never
    // sets CORE_OK.
    assign #(CORE_OK_DELAY, 0) core_ok = powered;

    // ---------------------------------------------------------------------------
    // Trigger comparators
    // ---------------------------------------------------------------------------
    // Each output leaves reset low and holds its state between its two trips.

    logic [4:0] ptat_sel, fb_sel;
    logic       hot17, hot52;
    real        va, difference17, difference52;

    always @* begin
        va           = vbe(temperature) + (real'(ptat_sel) + tap_error - 16.0) * VBE_PER_TAP
                     + va_noise;
        difference17 = THRESHOLD17 * (SENSE - VSS) - va + offset17;
        difference52 = THRESHOLD52 * (SENSE - VSS) - va + offset52;
    end

    always @* begin
        if (!powered)
            hot17 = 1'b0;
        else if (difference17 >= TRIP17_RISE)
            hot17 = 1'b1;
        else if (difference17 <= TRIP17_FALL)
            hot17 = 1'b0;
    end

    always @* begin
        if (!powered)
            hot52 = 1'b0;
        else if (difference52 >= TRIP52_RISE)
            hot52 = 1'b1;
        else if (difference52 <= TRIP52_FALL)
            hot52 = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // Controller
    // ---------------------------------------------------------------------------

    bgr_ctrl ctrl (
        .clk       (CLK),
        .en        (EN),
        .core_ok   (core_ok),
        .hot17     (hot17),
        .hot52     (hot52),
        .force_sel (FORCE),
        .slope     (SLOPE),
        .step0     (STEP0),
        .step1     (STEP1),
        .step2     (STEP2),
        .ptat_sel  (ptat_sel),
        .fb_sel    (fb_sel),
        .member    (MEMBER)
    );

    // ---------------------------------------------------------------------------
    // Output
    // ---------------------------------------------------------------------------
    // VREF follows the trees: the PTAT tap sets the core output, the member
    // tap {group, STEP} scales it, and the level tap on SENSE divides it.
    // Leaves of group 3 repeat group 2, as in the member tree.

    real level_gain, member_gain, vref_settled;

    always @* begin
        level_gain   = LEVEL_TAPS / (LEVEL_TAPS - (real'(LEVEL) - 64.0));
        member_gain  = eighths(fb_sel[4:3]) + real'(fb_sel[2:0]) - 4.0;
        vref_settled = level_gain * member_gain * (1.0 + vo_error)
                     * core(temperature, real'(ptat_sel) + tap_error);
    end

    // Both halves of a member change pass the VTAP low-pass, so a glitch on
    // the selects moves VREF only by its share of one time constant. The
    // filter state is advanced exactly at every change of its input, and
    // VREF shows it every VTAP_UPDATE. VTAP is held at VSS while the macro
    // is off, and has settled by CORE_OK.
    real     vtap_start = 0.0, vtap_target = 0.0;
    realtime vtap_time  = 0.0;

    function automatic real vtap_now();
        return vtap_target + (vtap_start - vtap_target) * $exp(-($realtime - vtap_time) / VTAP_TAU);
    endfunction

    always @(vref_settled or powered) begin
        vtap_start  = powered ? vtap_now() : 0.0;
        vtap_time   = $realtime;
        vtap_target = powered ? vref_settled : 0.0;
    end

    always begin
        VREF = VSS + vtap_now();
        #(VTAP_UPDATE);
    end

endmodule
