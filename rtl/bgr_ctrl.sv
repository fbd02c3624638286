// ------------------------------------------------------------------------------
// bgr_ctrl.sv   member selection and trim code decode
// ------------------------------------------------------------------------------

module bgr_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       core_ok,
    input  logic       hot17,
    input  logic       hot52,
    input  logic [1:0] force_sel,
    input  logic [3:0] slope,
    input  logic [2:0] step0,
    input  logic [2:0] step1,
    input  logic [2:0] step2,
    output logic [4:0] ptat_sel,
    output logic [4:0] fb_sel,
    output logic [1:0] member
);

    // Thermometer decode {hot52, hot17}. A one-hot input (a single flipped bit
    // in either order) reads as member 1, so no bit order can give member 3.
    function automatic logic [1:0] decode(input logic [1:0] hot);
        return {hot[1] & hot[0], hot[1] ^ hot[0]};
    endfunction

    // ---------------------------------------------------------------------------
    // Reset and release
    // ---------------------------------------------------------------------------

    logic       arst_n;
    logic [2:0] release_sync;
    logic       run;

    assign arst_n = en & core_ok;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) release_sync <= 3'b000;
        else         release_sync <= {release_sync[1:0], 1'b1};

    assign run = release_sync[2];

    // ---------------------------------------------------------------------------
    // Input synchronisers
    // ---------------------------------------------------------------------------

    logic [1:0] hot_meta, hot_sync;
    logic [1:0] force_meta, force_sync, force_last, force_code;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            hot_meta   <= 2'b00;
            hot_sync   <= 2'b00;
            force_meta <= 2'b00;
            force_sync <= 2'b00;
            force_last <= 2'b00;
            force_code <= 2'b00;
        end else begin
            hot_meta   <= {hot52, hot17};
            hot_sync   <= hot_meta;
            force_meta <= force_sel;
            force_sync <= force_meta;
            force_last <= force_sync;

            // accept a code seen on two samples in a row
            if (force_sync == force_last)
                force_code <= force_sync;
        end

    // ---------------------------------------------------------------------------
    // Member register and debounce
    // ---------------------------------------------------------------------------

    logic [1:0] member_q, candidate, want;
    logic [1:0] count;

    assign want = decode(hot_sync);

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            member_q  <= 2'd0;
            candidate <= 2'd0;
            count     <= 2'd0;
        end else if (!run) begin
            // Load from the first stage, which sampled the comparators at the
            // second edge, at least a full clock period after core_ok rose.
            // The first-edge sample in the second stage can predate the
            // settling of VREF and with it the comparator thresholds.
            member_q <= decode(hot_meta);
            count    <= 2'd0;
        end else if (force_code != 2'b00) begin
            member_q <= force_code - 2'd1;
            count    <= 2'd0;
        end else if (want == member_q) begin
            count <= 2'd0;
        end else if (count == 2'd0 || want != candidate) begin
            candidate <= want;
            count     <= 2'd1;
        end else if (count == 2'd3) begin
            member_q <= want;
            count    <= 2'd0;
        end else begin
            count <= count + 2'd1;
        end

    // ---------------------------------------------------------------------------
    // Selects
    // ---------------------------------------------------------------------------

    // Acquisition bypasses the register until the third edge after release.
    assign member = run ? member_q : decode({hot52, hot17});

    always_comb begin
        ptat_sel = {member, 3'b000} + {1'b0, slope};
        case (member)
            2'd0:    fb_sel = {member, step0};
            2'd1:    fb_sel = {member, step1};
            default: fb_sel = {member, step2};
        endcase
    end

endmodule
