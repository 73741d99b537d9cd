// ------------------------------------------------------------------------------
// seqbench.sv    Self-checking testbench of the sequencer and macro model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Enable monitor
// ------------------------------------------------------------------------------
// Judges one sequencer's enables 1 ns after every rising edge, clear of the
// host's changes at the falling edge. A wake-up from all low with en held is
// clean and its counts are exact. Any other wake-up must still wait its counts.

module sequence_monitor #(
    parameter string NAME        = "sequencer",
    parameter int    CAS_DELAY   = 2,
    parameter int    READY_DELAY = 6
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic en_bias,
    input logic en_cas,
    input logic ready
);

    // Clocks of en after reset before ready must be up: the counts, one for
    // the edge that raises en_bias and two for the reset synchronizer
    localparam int READY_LIMIT = CAS_DELAY + READY_DELAY + 3;

    int failures = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.1f ns %s: %s", $realtime, NAME, message);
    endtask

    logic en_edge         = 1'b0;
    logic en_edge_before  = 1'b0;
    logic bias_before     = 1'b0;
    logic cas_before      = 1'b0;
    logic ready_before    = 1'b0;
    int   en_run          = 0;
    int   bias_run        = 0;
    int   cas_run         = 0;
    bit   clean           = 1'b0;
    int   since_bias      = 0;
    int   cas_at          = 0;
    bit   late_reported   = 1'b0;
    bit   reset_seen      = 1'b0;

    // ------------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------------
    // A pulse between two samples still counts as a reset at the next one.

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #0.1ns;
        if (en_bias !== 1'b0 || en_cas !== 1'b0 || ready !== 1'b0)
            fail($sformatf("reset left en_bias %b, en_cas %b, ready %b", en_bias, en_cas, ready));
    end

    // ------------------------------------------------------------------------------
    // After each edge
    // ------------------------------------------------------------------------------

    always @(posedge clk) begin
        en_edge_before = en_edge;
        en_edge        = en;
        #1ns;

        // Icarus reads $isunknown of a concatenation as 1, so a reduction serves
        if ((^{en_bias, en_cas, ready}) === 1'bx)
            fail($sformatf("unknown output: en_bias %b, en_cas %b, ready %b", en_bias, en_cas, ready));

        if (!rst_n || reset_seen) begin
            if (!rst_n && (en_bias || en_cas || ready))
                fail("an output is high in reset");
            reset_seen    = 1'b0;
            en_edge       = 1'b0;
            en_run        = 0;
            clean         = 1'b0;
            late_reported = 1'b0;
        end else begin
            en_run = en_edge ? en_run + 1 : 0;
            check_order();
            check_disable();
            check_clean();
            check_late();
        end

        bias_run     = en_bias ? bias_run + 1 : 0;
        cas_run      = en_cas ? cas_run + 1 : 0;
        bias_before  = en_bias;
        cas_before   = en_cas;
        ready_before = ready;
    end

    // Cascode only on a settled bias, ready only on a settled cascode
    task automatic check_order();
        if (en_cas && !en_bias)
            fail("en_cas is high without en_bias");
        if (ready && !en_cas)
            fail("ready is high without en_cas");
        if (en_cas && !cas_before) begin
            if (bias_run < CAS_DELAY)
                fail($sformatf("en_cas rose after %0d clocks of en_bias, fewer than %0d", bias_run, CAS_DELAY));
            if (en_run < CAS_DELAY)
                fail($sformatf("en_cas rose after %0d clocks of en, fewer than %0d", en_run, CAS_DELAY));
        end
        if (ready && !ready_before) begin
            if (cas_run < READY_DELAY)
                fail($sformatf("ready rose after %0d clocks of en_cas, fewer than %0d", cas_run, READY_DELAY));
            if (en_run < CAS_DELAY + READY_DELAY)
                fail($sformatf("ready rose after %0d clocks of en, fewer than %0d", en_run, CAS_DELAY + READY_DELAY));
        end
        if (en_edge && en_edge_before
                && ((bias_before && !en_bias) || (cas_before && !en_cas) || (ready_before && !ready)))
            fail("an output fell while en stayed high");
    endtask

    // ready and en_cas fall at the first edge of en low, en_bias at the next
    task automatic check_disable();
        if (en_edge)
            return;
        if (en_cas || ready)
            fail($sformatf("en_cas %b and ready %b after an edge with en low", en_cas, ready));
        if (en_edge_before && en_bias !== bias_before)
            fail($sformatf("en_bias went from %b to %b at the first edge of en low", bias_before, en_bias));
        if (!en_edge_before && en_bias)
            fail("en_bias is high after two edges of en low");
    endtask

    task automatic check_clean();
        if (en_bias && !bias_before && !en_cas && !ready && en_edge) begin
            clean      = 1'b1;
            since_bias = 0;
            return;
        end
        if (!clean)
            return;
        if (!en_edge) begin
            clean = 1'b0;
            return;
        end
        since_bias++;
        if (en_cas && !cas_before)
            cas_at = since_bias;

        if (en_cas && since_bias < CAS_DELAY) begin
            fail($sformatf("en_cas rose %0d clocks after en_bias, not %0d", since_bias, CAS_DELAY));
            clean = 1'b0;
        end else if (!en_cas && since_bias >= CAS_DELAY) begin
            fail($sformatf("en_cas is still low %0d clocks after en_bias", since_bias));
            clean = 1'b0;
        end else if (ready && since_bias < CAS_DELAY + READY_DELAY) begin
            fail($sformatf("ready rose %0d clocks after en_cas, not %0d", since_bias - cas_at, READY_DELAY));
            clean = 1'b0;
        end else if (!ready && since_bias >= CAS_DELAY + READY_DELAY) begin
            fail($sformatf("ready is still low %0d clocks after en_cas", since_bias - cas_at));
            clean = 1'b0;
        end else if (since_bias > CAS_DELAY + READY_DELAY) begin
            clean = 1'b0;
        end
    endtask

    task automatic check_late();
        if (en_run >= READY_LIMIT && !ready && !late_reported) begin
            fail($sformatf("ready is still low after %0d clocks of en", en_run));
            late_reported = 1'b1;
        end
        if (!en_edge)
            late_reported = 1'b0;
    endtask

endmodule

// ------------------------------------------------------------------------------
// Testbench
// ------------------------------------------------------------------------------

module seqbench;

    localparam realtime PERIOD      = 10ns;
    localparam int      CAS_DELAY   = 2;
    localparam int      READY_DELAY = 6;

    // PA current at ready, as a share of its settled value
    localparam real SETTLED_TOLERANCE = 0.02;

    // The clean wake-up, one for each dropped clock, and four after resets
    // and a two-clock drop
    localparam int READY_RISES = CAS_DELAY + READY_DELAY + 5;

    logic       clk = 1'b0;
    logic       rst_n, en;
    logic       en_bias, en_cas, ready;
    logic [4:0] trim_drv_in, trim_pa_in;
    logic [4:0] trim_drv, trim_pa;

    // Host side of the macro: nominal rail, a -20 dBm tone at 79 GHz
    real vcc      = 2.5;
    real freq_ghz = 79.0;
    real in_re    = 0.1;
    real in_im    = 0.0;
    real out_re;
    real out_im;
    real i_pa;
    real i_vcc;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Sequencer and macro
    // ------------------------------------------------------------------------------
    // The main sequencer keeps its own default counts, so that the monitor's
    // 2 and 6 also check the defaults.

    sequencer dut (.*);

    ondavo_model macro (.*);

    sequence_monitor #(.NAME("sequencer"), .CAS_DELAY(CAS_DELAY), .READY_DELAY(READY_DELAY)) monitor (
        .clk, .rst_n, .en, .en_bias, .en_cas, .ready);

    // ------------------------------------------------------------------------------
    // Sequencers with other counts
    // ------------------------------------------------------------------------------

    logic       long_bias, long_cas, long_ready;
    logic [4:0] long_drv, long_pa;
    logic       short_bias, short_cas, short_ready;
    logic [4:0] short_drv, short_pa;

    sequencer #(.CAS_DELAY(3), .READY_DELAY(4)) dut_long (
        .clk, .rst_n, .en, .trim_drv_in, .trim_pa_in,
        .en_bias(long_bias), .en_cas(long_cas), .ready(long_ready), .trim_drv(long_drv), .trim_pa(long_pa));

    sequence_monitor #(.NAME("sequencer 3 and 4"), .CAS_DELAY(3), .READY_DELAY(4)) monitor_long (
        .clk, .rst_n, .en, .en_bias(long_bias), .en_cas(long_cas), .ready(long_ready));

    sequencer #(.CAS_DELAY(1), .READY_DELAY(1)) dut_short (
        .clk, .rst_n, .en, .trim_drv_in, .trim_pa_in,
        .en_bias(short_bias), .en_cas(short_cas), .ready(short_ready), .trim_drv(short_drv), .trim_pa(short_pa));

    sequence_monitor #(.NAME("sequencer 1 and 1"), .CAS_DELAY(1), .READY_DELAY(1)) monitor_short (
        .clk, .rst_n, .en, .en_bias(short_bias), .en_cas(short_cas), .ready(short_ready));

    // ------------------------------------------------------------------------------
    // Checks of the testbench
    // ------------------------------------------------------------------------------

    int failures = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // PA current at each rise of ready, judged once the settled value is known
    real ready_current[$];
    real ready_time[$];

    always @(posedge ready) begin
        ready_current.push_back(i_pa);
        ready_time.push_back($realtime);
    end

    // ------------------------------------------------------------------------------
    // Trim hold
    // ------------------------------------------------------------------------------
    // The codes present at release are held from the second edge after it. Every
    // sequencer's outputs are compared with them 1 ns after each rising edge.

    logic [4:0] held_drv;
    logic [4:0] held_pa;
    bit         trims_held = 1'b0;

    always @(posedge clk) begin
        #1ns;
        if (trims_held) begin
            if (trim_drv !== held_drv || trim_pa !== held_pa)
                fail($sformatf("trim codes %b %b, held %b %b", trim_drv, trim_pa, held_drv, held_pa));
            if ({long_drv, long_pa, short_drv, short_pa} !== {2{held_drv, held_pa}})
                fail("a sequencer with other counts lost its trim codes");
        end
    end

    // New input codes every few clocks while the held ones must stand
    integer seed     = 17;
    bit     scramble = 1'b0;

    always @(negedge clk) begin
        if (scramble && ($random(seed) & 3) == 0) begin
            trim_drv_in = $random(seed);
            trim_pa_in  = $random(seed);
        end
    end

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------
    // The host drives en and the trim inputs at falling edges.

    task automatic clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic set_trims(logic [4:0] drv, logic [4:0] pa);
        trim_drv_in = drv;
        trim_pa_in  = pa;
    endtask

    // Asynchronous assert away from any edge
    task automatic assert_reset();
        @(posedge clk);
        #3ns;
        scramble   = 1'b0;
        trims_held = 1'b0;
        rst_n      = 1'b0;
    endtask

    task automatic hold_trims();
        held_drv = trim_drv_in;
        held_pa  = trim_pa_in;
        clocks(2);
        trims_held = 1'b1;
        scramble   = 1'b1;
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
        hold_trims();
    endtask

    // Assert and release both between edges, 2 ns apart
    task automatic pulse_reset();
        assert_reset();
        #2ns;
        rst_n = 1'b1;
        hold_trims();
    endtask

    // en is high, so ready follows the reset synchronizer and both counts
    task automatic wake_after_release(string what);
        release_reset();
        clocks(CAS_DELAY + READY_DELAY + 3);
        if (!ready)
            fail({"no ready ", what});
    endtask

    function automatic real error_pct(real value, real reference);
        return 100.0 * (value - reference) / reference;
    endfunction

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    realtime bias_rise;
    realtime cas_rise;
    realtime ready_rise;
    real     settled = 0.0;

    always @(posedge en_bias) bias_rise = $realtime;
    always @(posedge en_cas) cas_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    initial begin
        rst_n = 1'b1;
        en    = 1'b0;
        set_trims(5'b00111, 5'b10011);

        // Reset asserted after time 0, so that no process misses its edge
        #1ns rst_n = 1'b0;

        // Trim codes changed in reset, so those at release count
        clocks(3);
        set_trims(5'b10101, 5'b01100);
        release_reset();
        clocks(4);

        // Clean wake-up, held until the PA current has settled
        en = 1'b1;
        clocks(CAS_DELAY + READY_DELAY + 2);
        if (!ready) begin
            fail("no ready in the clean wake-up");
        end else begin
            if (cas_rise - bias_rise != CAS_DELAY * PERIOD)
                fail($sformatf("en_cas rose %0.1f ns after en_bias", cas_rise - bias_rise));
            if (ready_rise - cas_rise != READY_DELAY * PERIOD)
                fail($sformatf("ready rose %0.1f ns after en_cas", ready_rise - cas_rise));
        end
        clocks(200);
        settled = i_pa;
        if (!(settled > 1e-3))
            fail($sformatf("the PA current settled at %g A, so the macro never woke", settled));

        // Disable: ready and en_cas at the first edge, en_bias one clock later
        en = 1'b0;
        @(posedge clk) #1ns;
        if (ready || en_cas || !en_bias)
            fail($sformatf("first edge of the disable left ready %b, en_cas %b, en_bias %b, not 0, 0, 1",
                           ready, en_cas, en_bias));
        @(posedge clk) #1ns;
        if (en_bias)
            fail("en_bias is still high one clock into the disable");
        clocks(20);
        if (i_pa > 0.01 * settled)
            fail($sformatf("PA current %0.2f%% of settled 200 ns after the disable", 100.0 * i_pa / settled));

        // en dropped for one clock at each point of the wake-up
        for (int drop = 1; drop <= CAS_DELAY + READY_DELAY; drop++) begin
            en = 1'b1;
            clocks(drop);
            en = 1'b0;
            clocks(1);
            en = 1'b1;
            clocks(CAS_DELAY + READY_DELAY + 2);
            if (!ready)
                fail($sformatf("no ready after en dropped %0d clocks into the wake-up", drop));
            en = 1'b0;
            clocks(4);
        end

        // en dropped for two clocks, then a full wake-up
        en = 1'b1;
        clocks(3);
        en = 1'b0;
        clocks(2);
        en = 1'b1;
        clocks(CAS_DELAY + READY_DELAY + 2);
        en = 1'b0;
        clocks(4);

        // en toggled every clock: en_bias stays up, nothing else rises
        for (int toggle = 0; toggle < 20; toggle++) begin
            en = ~en;
            clocks(1);
            if (en_cas || ready)
                fail("en_cas or ready rose on an enable toggled every clock");
        end
        en = 1'b0;
        clocks(4);

        // Reset in the middle of a wake-up, with en and new trim codes held
        en = 1'b1;
        clocks(CAS_DELAY + 2);
        assert_reset();
        set_trims(5'b01010, 5'b11001);
        clocks(3);
        wake_after_release("after a reset in the middle of a wake-up");

        // Short reset while ready, released at the next falling edge
        clocks(20);
        assert_reset();
        set_trims(5'b11111, 5'b00000);
        wake_after_release("after a short reset");

        // Reset pulse between the two edges of a disable, released between edges
        en = 1'b0;
        pulse_reset();
        clocks(4);

        // Reset released with en already high
        assert_reset();
        en = 1'b1;
        clocks(2);
        wake_after_release("after a release with en already high");
        clocks(20);

        // PA current at every rise of ready
        if (ready_current.size() != READY_RISES)
            fail($sformatf("ready rose %0d times, not %0d", ready_current.size(), READY_RISES));
        foreach (ready_current[index]) begin
            if (ready_current[index] < (1.0 - SETTLED_TOLERANCE) * settled
                    || ready_current[index] > (1.0 + SETTLED_TOLERANCE) * settled)
                fail($sformatf("PA current %.3f%% from settled when ready rose at %0.1f ns",
                               error_pct(ready_current[index], settled), ready_time[index]));
        end
        $display("PA current at the first ready %.4f%% from its settled %.4f mA",
                 error_pct(ready_current[0], settled), 1e3 * settled);

        $display("failures = %0d", failures + monitor.failures + monitor_long.failures + monitor_short.failures);
        $finish;
    end

    // Ends without a figure if a step never returns
    initial begin
        #1ms;
        $fatal(1, "the testbench ran past 1 ms");
    end

endmodule
