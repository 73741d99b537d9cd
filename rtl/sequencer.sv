// ------------------------------------------------------------------------------
// sequencer.sv    Power sequencer for the Ondavo bias and cascode
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int CAS_DELAY   = 2,
    parameter int READY_DELAY = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [4:0] trim_drv_in,
    input  logic [4:0] trim_pa_in,
    output logic       en_bias,
    output logic       en_cas,
    output logic       ready,
    output logic [4:0] trim_drv,
    output logic [4:0] trim_pa
);

    // Both delays must be 1 or more, because the count starts with en_bias
    localparam int COUNT_MAX   = CAS_DELAY + READY_DELAY - 1;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    // ------------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------------

    logic reset_meta;
    logic reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // Trim hold
    // ------------------------------------------------------------------------------
    // The codes load on the two edges after rst_n releases and are held from
    // then on. The second load repeats cleanly any load that the asynchronous
    // release disturbed.

    logic trim_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim_held <= 1'b0;
        else
            trim_held <= reset_meta;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_drv <= '0;
            trim_pa  <= '0;
        end else if (!trim_held) begin
            trim_drv <= trim_drv_in;
            trim_pa  <= trim_pa_in;
        end
    end

    // ------------------------------------------------------------------------------
    // Enable staging
    // ------------------------------------------------------------------------------

    logic                   en_previous;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            en_previous <= 1'b0;
            en_bias     <= 1'b0;
            en_cas      <= 1'b0;
            ready       <= 1'b0;
            count       <= '0;
        end else begin
            en_previous <= en;

            // en_bias stays up one clock after en_cas falls
            en_bias <= en | en_previous;

            // Clocks since en_bias rose
            if (en && en_bias) begin
                if (count != COUNT_WIDTH'(COUNT_MAX))
                    count <= count + 1'b1;
            end else begin
                count <= '0;
            end

            en_cas <= en && en_bias && (count >= COUNT_WIDTH'(CAS_DELAY - 1));
            ready  <= en && en_cas  && (count >= COUNT_WIDTH'(COUNT_MAX));
        end
    end

endmodule
