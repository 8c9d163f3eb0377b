// ============================================================================
// staircase_monitor.sv
// Writes one code line per reference cycle to codes.txt, and the macro's
// outputs as the logic samples them to samples.txt
// ============================================================================

`timescale 1ps / 1ps

module staircase_monitor #(
    parameter longint QUIET_PS = 1000,
    parameter longint SETUP_PS = 300
) (
    input logic       smp,
    input logic [6:0] ph,
    input logic       ck,
    input logic [5:0] cnt,
    input logic       rd2,
    input logic       dd2d,
    input logic       wlate,
    input logic [9:0] code,
    input logic       valid
);

    integer file;
    integer raw;
    longint edges       = 0;
    longint edge_at     = 0;
    longint last_change = 0;
    real    margin_ns   = 0.0;

    initial begin
        file = $fopen("codes.txt", "w");
        if (file == 0)
            $fatal(1, "cannot open codes.txt");
        raw = $fopen("samples.txt", "w");
        if (raw == 0)
            $fatal(1, "cannot open samples.txt");
    end

    always @(ph or ck or cnt or rd2 or dd2d or wlate)
        last_change = $time;

    // Changes within QUIET_PS of the previous edge belong to that edge's
    // hold time, so they do not count against the setup of this one.
    always @(posedge smp) begin : sample
        longint now;
        longint settled;
        real    sample_margin_ns;

        now     = $time;
        $fdisplay(raw, "%0d %b %b %0d %b %b %b", edges, ph, ck, cnt, rd2, dd2d, wlate);
        $fflush(raw);
        settled = last_change;
        if (edges > 0 && settled < edge_at + QUIET_PS)
            settled = edge_at + QUIET_PS;
        sample_margin_ns = real'(now - settled - SETUP_PS) / 1000.0;
        edge_at = now;

        // The logic's outputs change just after the edge, and describe the
        // sample of the edge before this one
        #(1);
        if (edges > 0) begin
            $fdisplay(file, "%0d %0d %0d %.3f", edges - 1, valid, code, margin_ns);
            $fflush(file);
        end
        margin_ns = sample_margin_ns;
        edges++;
    end

    final begin
        $fclose(file);
        $fclose(raw);
    end

endmodule
