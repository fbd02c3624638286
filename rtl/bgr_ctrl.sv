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
    // after release count. core_ok rises only after the reference delay that
    // follows the buffer enable, once VREF and with it the comparator
    // thresholds have settled.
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

    // The register holds one bit a member and stays clear until the first
    // load, so that the raw decode alone drives the trees before then.
    logic [2:0] member_hot, member_hot_next;
    logic [1:0] member_q, member_next;
    logic [1:0] candidate, candidate_next;
    logic [1:0] count, count_next;
    logic [1:0] want, direct;

    function automatic logic [2:0] one_hot(input logic [1:0] member);
        return {member == 2'd2, member == 2'd1, member == 2'd0};
    endfunction

    assign member_q = {member_hot[2], member_hot[1]};
    assign want     = decode(hot_sync);
    assign direct   = decode({hot52, hot17});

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

    assign member_hot_next = started || acquire_valid ? one_hot(member_next) : 3'b000;

    // The samples taken on the two edges after a member change are marked
    // invalid, because the handover transient moves the comparator thresholds.
    // The load at the first edge opens no blanking window. It matches the
    // direct decode that drove the trees, unless a comparator flipped in the
    // half period since the falling-edge sample.
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            member_hot <= 3'b000;
            candidate  <= 2'd0;
            count      <= 2'd0;
            blank      <= 2'd0;
        end else begin
            member_hot <= member_hot_next;
            candidate  <= candidate_next;
            count      <= count_next;
            if (started && member_next != member_q)
                blank <= 2'd2;
            else if (blank != 2'd0)
                blank <= blank - 2'd1;
        end

    // ---------------------------------------------------------------------------
    // Break-before-make interlock
    // ---------------------------------------------------------------------------

    // A member is active only while its own request is up and both other
    // requests are down. The old member's bit falls through the AND alone,
    // and the new one's rises only after the old request has also passed the
    // OR and the inverter, so at most one bit is high at any time for either
    // order or overlap of the requests. Synthesis gets kit cells here, because
    // it would fold the three stages into one cell and lose that margin.
    logic [2:0] request, others, clear, active;

    assign request = member_hot | ({3{~started}} & one_hot(direct));

    for (genvar k = 0; k < 3; k++) begin : interlock
`ifdef SYNTHESIS
        sky130_fd_sc_hd__or2_1  others_or (.A(request[(k + 1) % 3]), .B(request[(k + 2) % 3]),
                                           .X(others[k]));
        sky130_fd_sc_hd__inv_1  clear_inv (.A(others[k]), .Y(clear[k]));
        sky130_fd_sc_hd__and2_1 active_and (.A(request[k]), .B(clear[k]), .X(active[k]));
`else
        assign others[k] = request[(k + 1) % 3] | request[(k + 2) % 3];
        assign clear[k]  = ~others[k];
        assign active[k] = request[k] & clear[k];
`endif
    end

    // ---------------------------------------------------------------------------
    // Selects
    // ---------------------------------------------------------------------------

    // Every select bit follows one active bit. With SLOPE[3] set, the PTAT
    // field is member + 1 and is taken from the inverted bits, so a moment
    // with no member active shows member 2 there, and member 0 elsewhere.
    assign member = {active[2], active[1]};

    assign ptat_sel = {slope[3] ? ~active[0] : active[2], slope[3] ^ active[1], slope[2:0]};

    assign fb_sel = {active[2], active[1],
                     ({3{active[0]}} & step0) | ({3{active[1]}} & step1) | ({3{active[2]}} & step2)};

endmodule
