// ------------------------------------------------------------------------------
// model_sweep.sv    Power sweep and chirp of the real-number model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_sweep;

    localparam real PI = 3.14159265358979323846;

    real  vcc, freq_ghz, in_re, in_im;
    real  out_re, out_im, i_pa, i_vcc;
    real  start_dbm, stop_dbm, step_db, pin, pout_dbm;
    real  ripple_v, ripple_hz, chirp_ns, sample_ns, elapsed;
    logic en_bias, en_cas;

    ondavo_model dut (
        .vcc(vcc), .en_bias(en_bias), .en_cas(en_cas), .freq_ghz(freq_ghz),
        .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im),
        .i_pa(i_pa), .i_vcc(i_vcc)
    );

    // ------------------------------------------------------------------------------
    // Power sweep at one carrier
    // ------------------------------------------------------------------------------
    // Lines: sweep, input power (dBm), output power (dBm), rail current (A)

    task automatic power_sweep;
        if (!$value$plusargs("start=%f", start_dbm)) start_dbm = -40.0;
        if (!$value$plusargs("stop=%f", stop_dbm))   stop_dbm = 5.0;
        if (!$value$plusargs("step=%f", step_db))    step_db = 0.25;
        for (pin = start_dbm; pin <= stop_dbm + 1e-6; pin = pin + step_db) begin
            in_re = $sqrt(10.0 ** (pin / 10.0));
            #1;
            $display("sweep %.4f %.6f %.6e", pin, 10.0 * $log10(out_re * out_re + out_im * out_im), i_vcc);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Chirp from 76 to 81 GHz on a rippled rail
    // ------------------------------------------------------------------------------
    // Lines: chirp, time (ns), carrier (GHz), rail (V), output power (dBm),
    // rail current (A), each read halfway through its sample

    task automatic chirp;
        if (!$value$plusargs("pin=%f", pin))             pin = -30.0;
        if (!$value$plusargs("ripple_v=%f", ripple_v))   ripple_v = 0.05;
        if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1e6;
        if (!$value$plusargs("chirp_ns=%f", chirp_ns))   chirp_ns = 20000.0;
        if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 5.0;
        in_re = $sqrt(10.0 ** (pin / 10.0));
        for (elapsed = 0.0; elapsed <= chirp_ns + 1e-6; elapsed = elapsed + sample_ns) begin
            freq_ghz = 76.0 + 5.0 * elapsed / chirp_ns;
            vcc      = dut.vdd_v + ripple_v * $sin(2.0 * PI * ripple_hz * 1e-9 * elapsed);
            #(sample_ns / 2.0);
            pout_dbm = 10.0 * $log10(out_re * out_re + out_im * out_im);
            $display("chirp %.3f %.5f %.6f %.6f %.6e", elapsed, freq_ghz, vcc, pout_dbm, i_vcc);
            #(sample_ns / 2.0);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("freq_ghz=%f", freq_ghz)) freq_ghz = 79.0;
        if (!$value$plusargs("vcc=%f", vcc))           vcc = dut.vdd_v;
        in_re   = 0.0;
        in_im   = 0.0;
        en_bias = 1'b0;
        en_cas  = 1'b0;

        // wake as the sequencer does, then settle
        #10  en_bias = 1'b1;
        #20  en_cas  = 1'b1;
        #300;

        if ($test$plusargs("chirp"))
            chirp;
        else
            power_sweep;
        $finish;
    end

endmodule
