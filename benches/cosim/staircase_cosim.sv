// ============================================================================
// staircase_cosim.sv
// TDC logic and code monitor for ngspice d_cosim
// ============================================================================

`timescale 1ps / 1ps

// d_cosim maps the instance's bit lists onto these ports in order, inputs
// first, each vector from its most significant bit down.
module staircase_cosim (
    input  logic       smp,
    input  logic       rst_n,
    input  logic [6:0] ph,
    input  logic       ck,
    input  logic [5:0] cnt,
    input  logic       rd2,
    input  logic       dd2d,
    input  logic       wlate,
    output logic       align
);

    // CODE and VALID stay inside the co-simulation, where the monitor
    // records them. d_cosim cannot take back a step that it has run, and
    // every output change cuts the SPICE step; a change on every SMP edge
    // once left Icarus a few ps ahead of a rejected SPICE step.
    logic [9:0] code;
    logic       valid;

    // d_cosim starts every input at 0 with no event, so a reset held low
    // from time zero never reaches the asynchronous reset of the flops.
    // The logic's reset is therefore driven low for the second picosecond
    // of the run, and follows the bench's rst_n from then on.
    logic [1:0] power_up = 2'd0;
    logic       logic_rst_n;

    initial begin
        #1 power_up = 2'd1;
        #1 power_up = 2'd2;
    end

    assign logic_rst_n = (power_up == 2'd0) ? 1'b1
                       : (power_up == 2'd1) ? 1'b0
                       : rst_n;

    elltick_logic tdc_logic (
        .smp   (smp),
        .rst_n (logic_rst_n),
        .ph    (ph),
        .ck    (ck),
        .cnt   (cnt),
        .rd2   (rd2),
        .dd2d  (dd2d),
        .wlate (wlate),
        .code  (code),
        .valid (valid),
        .align (align)
    );

    staircase_monitor monitor (
        .smp   (smp),
        .ph    (ph),
        .ck    (ck),
        .cnt   (cnt),
        .rd2   (rd2),
        .dd2d  (dd2d),
        .wlate (wlate),
        .code  (code),
        .valid (valid)
    );

endmodule
