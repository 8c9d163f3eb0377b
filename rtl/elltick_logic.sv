// ============================================================================
// elltick_logic.sv
// Phase decode, count correction and first difference
// ============================================================================

`timescale 1ps / 1ps

module elltick_logic (
    input  logic       smp,
    input  logic       rst_n,
    input  logic [6:0] ph,
    input  logic       ck,
    input  logic [5:0] cnt,
    input  logic       rd2,
    input  logic       dd2d,
    input  logic       wlate,
    output logic [9:0] code,
    output logic       valid,
    output logic       align
);

    localparam logic [9:0] MODULUS = 10'd896;

    // ------------------------------------------------------------------------
    // Sample registers
    // ------------------------------------------------------------------------

    // Every pin is registered before any decode, because the path from the
    // pins through the subtractor would not settle ahead of the SMP edge.
    // held_q marks a sample taken while ALIGN held the dividers.
    logic [6:0] ph_q;
    logic       ck_q;
    logic [5:0] cnt_q;
    logic       rd2_q;
    logic       dd2d_q;
    logic       wlate_q;
    logic       held_q;

    always_ff @(posedge smp or negedge rst_n) begin
        if (!rst_n) begin
            ph_q    <= '0;
            ck_q    <= 1'b0;
            cnt_q   <= '0;
            rd2_q   <= 1'b0;
            dd2d_q  <= 1'b0;
            wlate_q <= 1'b0;
            held_q  <= 1'b1;
        end else begin
            ph_q    <= ph;
            ck_q    <= ck;
            cnt_q   <= cnt;
            rd2_q   <= rd2;
            dd2d_q  <= dd2d;
            wlate_q <= wlate;
            held_q  <= align;
        end
    end

    // ------------------------------------------------------------------------
    // Phase decode
    // ------------------------------------------------------------------------

    // Each tap inverts its node and the Johnson word inverts the odd nodes,
    // so the Johnson word is the tap word with its even bits inverted.
    logic [6:0] johnson;
    logic [2:0] ones;
    logic [3:0] phase;

    assign johnson = ph_q ^ 7'b1010101;

    always_comb begin
        ones = '0;
        for (int i = 0; i < 7; i++)
            ones = ones + 3'(johnson[i]);
    end

    // The top bit picks the half, so a bubble below it moves the phase by
    // 1 LSB at most. A bubble in the top bit is tolerated only next to the
    // state where that bit switches.
    assign phase = johnson[6] ? 4'd14 - 4'(ones) : 4'(ones);

    // ------------------------------------------------------------------------
    // Count correction and accumulated code
    // ------------------------------------------------------------------------

    // cnt counts rising edges of n0, which come on the step from phase 0 to 1
    logic       rise_missed;
    logic       rise_extra;
    logic [5:0] cycles;
    logic [3:0] fraction;
    logic [9:0] accumulated;

    assign rise_missed = !ck_q && (phase >= 4'd1) && (phase <= 4'd5);
    assign rise_extra  =  ck_q && ((phase >= 4'd12) || (phase == 4'd0));

    always_comb begin
        cycles = cnt_q;
        if (rise_missed)
            cycles = cnt_q + 6'd1;
        else if (rise_extra)
            cycles = cnt_q - 6'd1;
    end

    assign fraction    = (phase == 4'd0) ? 4'd13 : phase - 4'd1;
    assign accumulated = 10'(cycles) * 10'd14 + 10'(fraction);

    // ------------------------------------------------------------------------
    // First difference modulo 896
    // ------------------------------------------------------------------------

    logic [9:0] previous;
    logic [9:0] step;
    logic [9:0] difference;

    assign step       = accumulated - previous;
    assign difference = (accumulated < previous) ? step + MODULUS : step;

    // ------------------------------------------------------------------------
    // Sample check, VALID and ALIGN
    // ------------------------------------------------------------------------

    // A sample is usable when the window closed in time to settle, REF
    // opened it and the dividers were free. A bad sample pulses ALIGN. A
    // held sample does not, because ALIGN would then never be released.
    logic usable;
    logic primed;

    assign usable = !held_q && (rd2_q == dd2d_q) && !wlate_q;

    // Fixed latency: code and valid describe the sample registered one SMP
    // edge earlier, so the window of cycle k is read after SMP edge k + 1.
    always_ff @(posedge smp or negedge rst_n) begin
        if (!rst_n) begin
            align    <= 1'b1;
            valid    <= 1'b0;
            code     <= '0;
            previous <= '0;
            primed   <= 1'b0;
        end else begin
            align  <= !held_q && !usable;
            valid  <= usable && primed;
            code   <= (usable && primed) ? difference : '0;
            primed <= usable;
            if (usable)
                previous <= accumulated;
        end
    end

endmodule
