// ============================================================================
// elltick_logic_tb.sv
// Self-checking testbench of the TDC logic
// ============================================================================

`timescale 1ps / 1ps

module elltick_logic_tb;

    localparam int STAGE_PS = 36;
    localparam int MODULUS  = 896;
    localparam int NORMAL   = 2000;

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

    ring_model #(.STAGE_PS(STAGE_PS)) ring (
        .align(align), .smp(smp), .ph(ph), .ck(ck), .cnt(cnt),
        .rd2(rd2), .dd2d(dd2d), .wlate(wlate)
    );

    elltick_logic dut (
        .smp(smp), .rst_n(rst_n), .ph(ph), .ck(ck), .cnt(cnt),
        .rd2(rd2), .dd2d(dd2d), .wlate(wlate),
        .code(code), .valid(valid), .align(align)
    );

    // ------------------------------------------------------------------------
    // Expected outputs
    // ------------------------------------------------------------------------

    // The reference follows the sample rules on the bench's own divider
    // states and takes every expected code from the true ring position.
    typedef enum {HELD, BAD, USABLE} kind_t;

    kind_t  pending      = HELD;
    longint pending_q    = 0;
    int     pending_ps   = 0;
    logic   primed       = 1'b0;
    longint previous_q   = 0;

    // Window of the running cycle, and the decode error of a planted bubble
    int     window_ps    = 0;
    int     shift        = 0;

    int     failures     = 0;
    int     checks       = 0;
    string  case_name    = "start";
    int     case_checks  = 0;
    int     case_fails   = 0;
    int     case_valid   = 0;
    int     case_wraps   = 0;
    int     mean_ps      = -1;
    longint mean_sum     = 0;
    int     mean_count   = 0;

    task automatic fail(input string what);
        failures++;
        case_fails++;
        if (failures <= 40)
            $display("FAIL %-14s t=%0t ps: %s", case_name, $time, what);
    endtask

    task automatic expect_outputs(input logic want_align, input logic want_valid,
                                  input int want_code);
        checks++;
        case_checks++;
        if (align !== want_align || valid !== want_valid || code !== 10'(want_code))
            fail($sformatf("align %b valid %b code %0d, expected %b %b %0d",
                           align, valid, code, want_align, want_valid, want_code));
    endtask

    always @(negedge rst_n) begin
        pending = HELD;
        primed  = 1'b0;
        #(10);
        expect_outputs(1'b1, 1'b0, 0);
    end

    always @(posedge smp) begin : judge
        kind_t  kind;
        longint sample_q;
        int     sample_ps;
        logic   in_reset;
        longint advance;

        in_reset  = !rst_n;
        sample_q  = ring.latched + shift;
        sample_ps = window_ps;
        if (align)
            kind = HELD;
        else if (rd2 == dd2d && !wlate)
            kind = USABLE;
        else
            kind = BAD;

        #(100);
        if (in_reset) begin
            expect_outputs(1'b1, 1'b0, 0);
            pending = HELD;
            primed  = 1'b0;
        end else begin
            case (pending)
                HELD: begin
                    expect_outputs(1'b0, 1'b0, 0);
                    primed = 1'b0;
                end
                BAD: begin
                    expect_outputs(1'b1, 1'b0, 0);
                    primed = 1'b0;
                end
                USABLE: begin
                    if (primed) begin
                        advance = ((pending_q - previous_q) % MODULUS + MODULUS) % MODULUS;
                        expect_outputs(1'b0, 1'b1, int'(advance));
                        if (valid === 1'b1) begin
                            case_valid++;
                            if (pending_q % MODULUS < previous_q % MODULUS)
                                case_wraps++;
                            if (pending_ps == mean_ps) begin
                                mean_sum += code;
                                mean_count++;
                            end
                        end
                    end else begin
                        expect_outputs(1'b0, 1'b0, 0);
                    end
                    previous_q = pending_q;
                    primed     = 1'b1;
                end
            endcase
            pending    = kind;
            pending_q  = sample_q;
            pending_ps = sample_ps;
        end
    end

    // ------------------------------------------------------------------------
    // Case helpers
    // ------------------------------------------------------------------------

    task automatic begin_case(input string name);
        case_name   = name;
        case_checks = 0;
        case_fails  = 0;
        case_valid  = 0;
        case_wraps  = 0;
    endtask

    task automatic end_case();
        $display("case %-14s checks %3d  valid %3d  wraps %2d  failures %0d",
                 case_name, case_checks, case_valid, case_wraps, case_fails);
    endtask

    task automatic window(input int first_ps, input int second_ps = -1,
                          input int skew = 0, input int bubble = -1);
        window_ps = first_ps;
        ring.cycle(first_ps, second_ps, skew, bubble);
    endtask

    task automatic windows(input int count, input int width_ps);
        repeat (count)
            window(width_ps);
    endtask

    // Window that stops the ring at a chosen state and offset, at least 1 ns
    function automatic int landing_ps(input int state, input int offset_ps);
        longint period;
        longint target;
        period = 14 * STAGE_PS;
        target = ((ring.run_ps + 1000) / period) * period + state * STAGE_PS + offset_ps;
        while (target < ring.run_ps + 1000)
            target += period;
        return int'(target - ring.run_ps);
    endfunction

    task automatic freeze(input int state, input int offset_ps, input int skew,
                          input int bubble = -1);
        window(landing_ps(state, offset_ps), -1, skew, bubble);
        if (ring.latched % 14 != state)
            fail($sformatf("bench landed in state %0d, not %0d", ring.latched % 14, state));
    endtask

    task automatic steady(input int width_ps, input int count);
        real error;
        begin_case($sformatf("steady_%0d", width_ps));
        mean_ps    = width_ps;
        mean_sum   = 0;
        mean_count = 0;
        windows(count, width_ps);
        window(NORMAL);
        error = real'(mean_sum) - real'(mean_count) * width_ps / STAGE_PS;
        if (mean_count != count)
            fail($sformatf("%0d valid codes at %0d ps", mean_count, width_ps));
        else if (error > 1.0 || error < -1.0)
            fail($sformatf("mean code %f, expected %f", real'(mean_sum) / mean_count,
                           real'(width_ps) / STAGE_PS));
        mean_ps = -1;
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;

        begin_case("reset_start");
        windows(2, NORMAL);
        fork
            windows(6, NORMAL);
            #(4100) rst_n = 1'b1;
        join
        if (valid !== 1'b1)
            fail("valid did not return after reset");
        end_case();

        steady(100, 10);
        steady(250, 10);
        steady(1000, 10);
        steady(2500, 10);
        steady(4000, 10);
        steady(5000, 10);

        // A frozen n0 may leave CK on either side of the phase decode. The
        // ring stops 1 ps before the n0 rise with the counter already past
        // it, or 1 ps after with the counter short of it, then at the ends
        // of the correction range.
        begin_case("freeze_rise");
        for (int i = 0; i < 4; i++) begin
            freeze(0, STAGE_PS - 1, 1);
            windows(2, NORMAL);
            freeze(1, 1, -1);
            windows(2, NORMAL);
            freeze(0, STAGE_PS - 1, 0);
            freeze(1, 1, 0);
        end
        freeze(5, 10, -1);
        freeze(12, 10, 1);
        freeze(13, 10, 1);
        windows(3, NORMAL);
        end_case();

        // A bubble reads one state off, and the next code takes it back
        begin_case("bubble");
        windows(2, NORMAL);
        shift = -1;
        freeze(3, 18, 0, 1);
        shift = 0;
        window(NORMAL);
        shift = 1;
        freeze(10, 18, 0, 4);
        shift = 0;
        window(NORMAL);
        shift = -1;
        freeze(6, 18, 0, 0);
        shift = 0;
        windows(3, NORMAL);
        end_case();

        begin_case("lost_div");
        windows(3, NORMAL);
        window(-1);
        windows(8, NORMAL);
        end_case();

        begin_case("extra_div");
        windows(3, NORMAL);
        window(NORMAL, NORMAL + 1500);
        windows(8, NORMAL);
        end_case();

        begin_case("stopped_div");
        windows(3, NORMAL);
        windows(6, -1);
        windows(8, NORMAL);
        end_case();

        begin_case("past_settling");
        windows(3, NORMAL);
        window(5500);
        windows(6, NORMAL);
        windows(4, 5500);
        windows(8, NORMAL);
        end_case();

        begin_case("div_leads_ref");
        windows(3, NORMAL);
        windows(6, 8500);
        windows(8, NORMAL);
        end_case();

        begin_case("reset_middle");
        windows(3, NORMAL);
        fork
            windows(3, NORMAL);
            begin
                #(3300) rst_n = 1'b0;
                #(15000) rst_n = 1'b1;
            end
        join
        windows(6, NORMAL);
        end_case();

        begin_case("wrap_896");
        windows(20, 4000);
        if (case_wraps < 2)
            fail($sformatf("%0d wraps of the accumulated code", case_wraps));
        end_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
