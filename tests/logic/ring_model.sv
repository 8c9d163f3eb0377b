// ============================================================================
// ring_model.sv
// Behavioural window, gated ring and counter for logic tests
// ============================================================================

`timescale 1ps / 1ps

module ring_model #(
    parameter int STAGE_PS  = 36,
    parameter int SETTLE_PS = 1500,
    parameter int STROBE_PS = 100,
    parameter int SMP_PS    = 7000,
    parameter int DRIVE_PS  = 6800,
    parameter int CYCLE_PS  = 10000
) (
    input  logic       align,
    output logic       smp,
    output logic [6:0] ph,
    output logic       ck,
    output logic [5:0] cnt,
    output logic       rd2,
    output logic       dd2d,
    output logic       wlate
);

    // ------------------------------------------------------------------------
    // Dividers and window
    // ------------------------------------------------------------------------

    logic ref_state  = 1'b0;
    logic div_state  = 1'b0;
    logic div_late   = 1'b0;
    logic late_state = 1'b0;
    logic en;

    assign en = ref_state ^ div_state;

    always @(posedge align) begin
        ref_state = 1'b0;
        div_state = 1'b0;
    end

    // DD2D is a transport delay, so that close DIV edges are not swallowed
    always @(div_state)
        div_late <= #(SETTLE_PS) div_state;

    // ------------------------------------------------------------------------
    // Ring position
    // ------------------------------------------------------------------------

    // run_ps is the total time the ring has run, so the ring position in
    // stages is run_ps / STAGE_PS. latched is the position seen by the
    // sampling latches at the last STB edge.
    longint run_ps  = 0;
    longint open_at = 0;
    longint latched = 0;

    always @(posedge en)
        open_at = $time;

    always @(negedge en) begin
        run_ps = run_ps + ($time - open_at);
        latched <= #(STROBE_PS) run_ps / STAGE_PS;
    end

    function automatic longint position();
        return (run_ps + (en ? $time - open_at : 0)) / STAGE_PS;
    endfunction

    // Ones fill from x0 up in states 1 to 7, then zeros in states 8 to 13
    function automatic logic [6:0] johnson(input longint stages);
        int state;
        state = int'(stages % 14);
        for (int i = 0; i < 7; i++)
            johnson[i] = (state <= 7) ? (i < state) : (i >= state - 7);
    endfunction

    // n0 rises on the step from state 0 to state 1
    function automatic longint rises(input longint stages);
        return (stages + 13) / 14;
    endfunction

    // ------------------------------------------------------------------------
    // One reference cycle
    // ------------------------------------------------------------------------

    // first_ps and second_ps are DIV edges after the REF edge (negative for
    // none, at most one cycle). skew > 0 makes CK and CNT show an n0 rise
    // that the phase does not, skew < 0 hides one that it shows. bubble
    // flips one tap bit (negative for none).
    task automatic cycle(input int first_ps, input int second_ps,
                         input int skew, input int bubble);
        longint     now_stages;
        int         state;
        logic [6:0] now_word;

        late_state = en;
        if (!align)
            ref_state = !ref_state;

        fork
            #(CYCLE_PS);
            if (first_ps >= 0) begin
                #(first_ps);
                if (!align)
                    div_state = !div_state;
            end
            if (second_ps >= 0) begin
                #(second_ps);
                if (!align)
                    div_state = !div_state;
            end
            // SMP is REF inverted and delayed
            begin
                #(SMP_PS - CYCLE_PS / 2);
                smp = 1'b0;
            end
            begin
                #(DRIVE_PS);
                now_stages = position();
                now_word   = johnson(now_stages);
                state      = int'(now_stages % 14);
                ck  = now_word[0];
                cnt = 6'(rises(now_stages));
                if (skew < 0 && state >= 1 && state <= 5) begin
                    ck  = 1'b0;
                    cnt = cnt - 6'd1;
                end
                if (skew > 0 && (state >= 12 || state == 0)) begin
                    ck  = 1'b1;
                    cnt = cnt + 6'd1;
                end
                // Taps invert the nodes, the Johnson word the odd nodes
                ph = johnson(latched) ^ 7'b1010101;
                if (bubble >= 0)
                    ph[bubble] = !ph[bubble];
                rd2   = ref_state;
                dd2d  = div_late;
                wlate = late_state;
                #(SMP_PS - DRIVE_PS);
                smp = 1'b1;
            end
        join
    endtask

    initial smp = 1'b0;

endmodule
