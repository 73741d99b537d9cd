// ------------------------------------------------------------------------------
// seqreset.sv    Unknown sequencer outputs after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seqreset;

    localparam realtime PERIOD = 10ns;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic [4:0] trim_drv_in;
    logic [4:0] trim_pa_in;
    logic       en_bias;
    logic       en_cas;
    logic       ready;
    logic [4:0] trim_drv;
    logic [4:0] trim_pa;

    sequencer dut (.*);

    // ------------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------------
    // Each output bit counts once in each phase, however often it is seen unknown.

    localparam int BITS = 13;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] seen;
    int              unknowns = 0;

    assign outputs = {en_bias, en_cas, ready, trim_drv, trim_pa};

    function automatic string bit_name(int index);
        if (index == 12) return "en_bias";
        if (index == 11) return "en_cas";
        if (index == 10) return "ready";
        if (index >= 5)  return $sformatf("trim_drv[%0d]", index - 5);
        return $sformatf("trim_pa[%0d]", index);
    endfunction

    task automatic sample();
        for (int index = 0; index < BITS; index++)
            if ($isunknown(outputs[index]))
                seen[index] = 1'b1;
    endtask

    task automatic close_phase(string phase);
        for (int index = 0; index < BITS; index++) begin
            if (seen[index]) begin
                unknowns++;
                $display("UNKNOWN %s %s", bit_name(index), phase);
            end
        end
        seen = '0;
    endtask

    task automatic sample_clocks(int count);
        repeat (count) begin
            @(posedge clk);
            #1ns sample();
            @(negedge clk);
            sample();
        end
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    task automatic start_clock();
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
    endtask

    initial begin
        clk         = 1'bx;
        rst_n       = 1'bx;
        en          = 1'bx;
        trim_drv_in = 'x;
        trim_pa_in  = 'x;
        seen        = '0;

        // Reset with the clock stopped and every other input unknown
        #5ns rst_n = 1'b0;
        #1ns sample();
        close_phase("in reset, clock stopped");

        // Reset with the clock running and en and the trim codes unknown
        #4ns clk = 1'b0;
        start_clock();
        sample_clocks(5);
        close_phase("in reset, clock running, inputs unknown");

        // Inputs driven, then release, idle, a wake-up and a disable
        en          = 1'b0;
        trim_drv_in = 5'b10110;
        trim_pa_in  = 5'b01001;
        sample_clocks(2);
        @(negedge clk) rst_n = 1'b1;
        sample_clocks(5);
        @(negedge clk) en = 1'b1;
        sample_clocks(12);
        @(negedge clk) en = 1'b0;
        sample_clocks(4);
        close_phase("with inputs driven, through release, wake-up and disable");

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
