// ============================================================================
// elltick_logic_reset_tb.sv
// Reset test of the TDC logic: no unknown outputs
// ============================================================================

`timescale 1ps / 1ps

module elltick_logic_reset_tb;

    logic       rst_n;
    logic       smp;
    logic [6:0] ph;
    logic       ck;
    logic [5:0] cnt;
    logic       rd2;
    logic       dd2d;
    logic       wlate;
    logic [9:0] code;
    logic       valid;
    logic       align;

    ring_model ring (
        .align(align), .smp(smp), .ph(ph), .ck(ck), .cnt(cnt),
        .rd2(rd2), .dd2d(dd2d), .wlate(wlate)
    );

    elltick_logic dut (
        .smp(smp), .rst_n(rst_n), .ph(ph), .ck(ck), .cnt(cnt),
        .rd2(rd2), .dd2d(dd2d), .wlate(wlate),
        .code(code), .valid(valid), .align(align)
    );

    int unknown = 0;
    int edges   = 0;

    task automatic look(input string when);
        if ($isunknown(code) || $isunknown(valid) || $isunknown(align)) begin
            unknown++;
            $display("unknown output %s t=%0t ps: code %b valid %b align %b",
                     when, $time, code, valid, align);
        end
    endtask

    // Outputs are read just after every SMP edge
    always @(posedge smp) begin
        #(100);
        edges++;
        look($sformatf("after edge %0d", edges));
    end

    // Inputs stay unknown until the first cycle drives them, inside reset
    initial begin
        rst_n = 1'b0;
        #(10);
        look("in reset");
        repeat (2)
            ring.cycle(2000, -1, 0, -1);
        fork
            repeat (8)
                ring.cycle(2000, -1, 0, -1);
            #(4100) rst_n = 1'b1;
        join
        $display("edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown);
        if (unknown > 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
