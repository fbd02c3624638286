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
    // Reset and acquisition
    // ---------------------------------------------------------------------------

    logic       arst_n;
    logic       started;
    logic       run;
    logic [1:0] hot_acquire;
    logic       acquire_valid;

    assign arst_n = en & core_ok;

    // The acquisition sample is taken on the falling edge, which leaves half
    // a period for a metastable flip-flop to resolve. Only samples taken
    // after release count, because VREF and with it the thresholds are not up
    // before core_ok.
    always_ff @(negedge clk or negedge arst_n)
        if (!arst_n) begin
            hot_acquire   <= 2'b00;
            acquire_valid <= 1'b0;
        end else begin
            hot_acquire   <= {hot52, hot17};
            acquire_valid <= 1'b1;
        end

    // The member register drives the trees from the first rising edge with a
    // valid sample (started) and loads the samples of the first two such
    // edges. Debounce takes over at the third (run).
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            started <= 1'b0;
            run     <= 1'b0;
        end else begin
            started <= started | acquire_valid;
            run     <= started;
        end

    // ---------------------------------------------------------------------------
    // Input synchronisers
    // ---------------------------------------------------------------------------

    logic [1:0] hot_meta, hot_sync;
    logic [1:0] force_meta, force_sync, force_last, force_code;
    logic       meta_valid, sync_valid;
    logic [1:0] blank;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            hot_meta   <= 2'b00;
            hot_sync   <= 2'b00;
            meta_valid <= 1'b1;
            sync_valid <= 1'b1;
            force_meta <= 2'b00;
            force_sync <= 2'b00;
            force_last <= 2'b00;
            force_code <= 2'b00;
        end else begin
            hot_meta   <= {hot52, hot17};
            hot_sync   <= hot_meta;
            meta_valid <= blank == 2'd0;
            sync_valid <= meta_valid;
            force_meta <= force_sel;
            force_sync <= force_meta;
            force_last <= force_sync;

            // accept a code seen on two samples in a row
            if (force_sync == force_last)
                force_code <= force_sync;
        end

    // ---------------------------------------------------------------------------
    // Member register, debounce and blanking
    // ---------------------------------------------------------------------------

    logic [1:0] member_q, member_next;
    logic [1:0] candidate, candidate_next;
    logic [1:0] count, count_next;
    logic [1:0] want, direct;

    assign want   = decode(hot_sync);
    assign direct = decode({hot52, hot17});

    always_comb begin
        member_next    = member_q;
        candidate_next = candidate;
        count_next     = 2'd0;
        if (!run)
            member_next = acquire_valid ? decode(hot_acquire) : member_q;
        else if (force_code != 2'b00)
            member_next = force_code - 2'd1;
        else if (!sync_valid || want == member_q)
            count_next = 2'd0;
        else if (count == 2'd0 || want != candidate) begin
            candidate_next = want;
            count_next     = 2'd1;
        end else if (count == 2'd3)
            member_next = want;
        else
            count_next = count + 2'd1;
    end

    // The samples taken on the two edges after a member change are marked
    // invalid, because the handover transient moves the comparator thresholds.
    // The load at the first edge opens no blanking window. It matches the
    // direct decode that drove the trees, unless a comparator flipped in the
    // half period since the falling-edge sample.
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            member_q  <= 2'd0;
            candidate <= 2'd0;
            count     <= 2'd0;
            blank     <= 2'd0;
        end else begin
            member_q  <= member_next;
            candidate <= candidate_next;
            count     <= count_next;
            if (started && member_next != member_q)
                blank <= 2'd2;
            else if (blank != 2'd0)
                blank <= blank - 2'd1;
        end

    // ---------------------------------------------------------------------------
    // Selects
    // ---------------------------------------------------------------------------

    assign member = started ? member_q : direct;

    always_comb begin
        ptat_sel = {member, 3'b000} + {1'b0, slope};
        case (member)
            2'd0:    fb_sel = {member, step0};
            2'd1:    fb_sel = {member, step1};
            default: fb_sel = {member, step2};
        endcase
    end

endmodule
