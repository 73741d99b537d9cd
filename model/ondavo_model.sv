// ------------------------------------------------------------------------------
// ondavo_model.sv    Timed real-number model of the Ondavo macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module ondavo_model (
    input  real  vcc,
    input  logic en_bias,
    input  logic en_cas,
    input  real  freq_ghz,
    input  real  in_re,
    input  real  in_im,
    output real  out_re,
    output real  out_im,
    output real  i_pa,
    output real  i_vcc
);

    `include "ondavo_params.svh"

    // A wave of 1 sqrt(mW) on 100 ohm differential has a peak of 1/sqrt(5) V
    localparam real VOLT_PER_WAVE = 0.447213595499958;
    localparam real STEP_NS       = 0.1;
    localparam real PI            = 3.14159265358979323846;

    // ------------------------------------------------------------------------------
    // Laws
    // ------------------------------------------------------------------------------

    // Quadratic through the values at 76, 79 and 81 GHz
    function automatic real band(input real f, input real at76, input real at79, input real at81);
        return at76 * (f - 79.0) * (f - 81.0) / 15.0
             - at79 * (f - 76.0) * (f - 81.0) / 6.0
             + at81 * (f - 76.0) * (f - 79.0) / 10.0;
    endfunction

    // Rapp: |y| = G|x| / (1 + (G|x| / vsat)^(2p))^(1/2p), on the linear output
    function automatic real rapp(input real linear, input real vsat, input real smooth);
        return linear / (1.0 + (linear / vsat) ** (2.0 * smooth)) ** (0.5 / smooth);
    endfunction

    function automatic real pole(input real state, input real target, input real tau_ns);
        return state + (target - state) * (1.0 - $exp(-STEP_NS / tau_ns));
    endfunction

    // ------------------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------------------
    // The bias lines follow en_bias. After its delay en_cas releases the stage
    // current along two poles of tau_cas_ns. The last heat_pa_pct of the
    // current comes with self-heating at tau_heat_ns, and the bias loops
    // overshoot by a kick of kick_pa_pct that decays at tau_kick_ns.

    logic cas_late      = 1'b0;
    real  bias_state    = 0.0;
    real  release_state = 0.0;
    real  cas_state     = 0.0;
    real  heat_state    = 0.0;
    real  kick_state    = 0.0;
    event step;

    // The level shifter and the clamp release delay the cascode edge
    always @(en_cas) cas_late <= #(delay_cas_ns) en_cas;

    // The first step at time 0 sets the outputs before any input moves
    always begin
        -> step;
        #(STEP_NS);
        bias_state    = pole(bias_state, en_bias === 1'b1, tau_bias_ns);
        release_state = pole(release_state, en_bias === 1'b1 && cas_late === 1'b1, tau_cas_ns);
        cas_state     = pole(cas_state, release_state, tau_cas_ns);
        heat_state    = pole(heat_state, cas_state, tau_heat_ns);
        kick_state    = pole(kick_state, cas_state, tau_kick_ns);
    end

    // ------------------------------------------------------------------------------
    // RF path and currents
    // ------------------------------------------------------------------------------

    real awake;
    real rail;
    real drive;
    real gain_drv, gain_pa, phase_drv, phase_pa;
    real mid, mid_linear, unloaded, held, out, out_linear, scale;

    always @(step, vcc, en_bias, en_cas, freq_ghz, in_re, in_im) begin
        awake = bias_state * (cas_state * (1.0 - 0.01 * heat_pa_pct * (1.0 - heat_state))
                              + 0.01 * kick_pa_pct * (cas_state - kick_state));
        rail  = vcc - vdd_v;

        gain_drv  = awake * 10.0 ** ((band(freq_ghz, gain_drv_76_db, gain_drv_79_db, gain_drv_81_db)
                                      + 0.5 * dgain_dvcc_db_per_v * rail) / 20.0);
        gain_pa   = awake * 10.0 ** ((band(freq_ghz, gain_pa_76_db, gain_pa_79_db, gain_pa_81_db)
                                      + 0.5 * dgain_dvcc_db_per_v * rail) / 20.0);
        phase_drv = PI / 180.0 * band(freq_ghz, phase_drv_76_deg, phase_drv_79_deg, phase_drv_81_deg);
        phase_pa  = PI / 180.0 * band(freq_ghz, phase_pa_76_deg, phase_pa_79_deg, phase_pa_81_deg);

        // stage amplitudes, differential peak volts at pa_in and rfout
        drive      = VOLT_PER_WAVE * $sqrt(in_re * in_re + in_im * in_im);
        mid_linear = gain_drv * drive;
        unloaded   = rapp(mid_linear, vsat_drv_v, smooth_drv);

        // pa_in rises as the PA stage's input impedance moves under drive,
        // and holds its rise beyond the levels of the fit
        held = (unloaded < pull_limit_v) ? unloaded : pull_limit_v;
        mid  = unloaded * (1.0 + 0.01 * pull_pa_pct_per_v2 * held * held);

        out_linear = gain_pa * mid;

        // Rapp holds the compression, and the output stops at the largest
        // that the PA stage gave in its block run
        out = rapp(out_linear, vsat_pa_v, smooth_pa);
        if (out > vmax_pa_v) out = vmax_pa_v;

        scale  = (drive > 0.0) ? out / drive : 0.0;
        out_re = scale * (in_re * $cos(phase_drv + phase_pa) - in_im * $sin(phase_drv + phase_pa));
        out_im = scale * (in_re * $sin(phase_drv + phase_pa) + in_im * $cos(phase_drv + phase_pa));

        i_pa  = 1e-3 * i_pa_ma * awake * (1.0 + 0.01 * di_pa_dvcc_pct_per_v * rail)
              * (1.0 + 0.01 * rise_pa_pct * (out / vsat_pa_v) ** 2);
        i_vcc = i_pa
              + 1e-3 * i_drv_ma * awake * (1.0 + 0.01 * di_drv_dvcc_pct_per_v * rail)
              * (1.0 + 0.01 * rise_drv_pct * (mid / vsat_drv_v) ** 2)
              + 1e-3 * i_bias_ma * bias_state
              + 1e-6 * i_leak_ua * (1.0 - bias_state);
        // no rail, no output and no current
        if (vcc <= 0.0) begin
            out_re = 0.0;
            out_im = 0.0;
            i_pa   = 0.0;
            i_vcc  = 0.0;
        end
    end

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    initial begin
        $display("ondavo_model parameters, corner %s", corner);
        $display("  vdd_v                  = %.4f", vdd_v);
        $display("  temp_c                 = %.1f", temp_c);
        $display("  gain_drv_76_db         = %.4f", gain_drv_76_db);
        $display("  gain_drv_79_db         = %.4f", gain_drv_79_db);
        $display("  gain_drv_81_db         = %.4f", gain_drv_81_db);
        $display("  phase_drv_76_deg       = %.3f", phase_drv_76_deg);
        $display("  phase_drv_79_deg       = %.3f", phase_drv_79_deg);
        $display("  phase_drv_81_deg       = %.3f", phase_drv_81_deg);
        $display("  gain_pa_76_db          = %.4f", gain_pa_76_db);
        $display("  gain_pa_79_db          = %.4f", gain_pa_79_db);
        $display("  gain_pa_81_db          = %.4f", gain_pa_81_db);
        $display("  phase_pa_76_deg        = %.3f", phase_pa_76_deg);
        $display("  phase_pa_79_deg        = %.3f", phase_pa_79_deg);
        $display("  phase_pa_81_deg        = %.3f", phase_pa_81_deg);
        $display("  vsat_drv_v             = %.4f", vsat_drv_v);
        $display("  smooth_drv             = %.4f", smooth_drv);
        $display("  pull_pa_pct_per_v2     = %.3f", pull_pa_pct_per_v2);
        $display("  pull_limit_v           = %.4f", pull_limit_v);
        $display("  vsat_pa_v              = %.4f", vsat_pa_v);
        $display("  smooth_pa              = %.4f", smooth_pa);
        $display("  vmax_pa_v              = %.4f", vmax_pa_v);
        $display("  i_drv_ma               = %.4f", i_drv_ma);
        $display("  i_pa_ma                = %.4f", i_pa_ma);
        $display("  i_bias_ma              = %.4f", i_bias_ma);
        $display("  i_leak_ua              = %.4f", i_leak_ua);
        $display("  rise_drv_pct           = %.3f", rise_drv_pct);
        $display("  rise_pa_pct            = %.3f", rise_pa_pct);
        $display("  di_drv_dvcc_pct_per_v  = %.4f", di_drv_dvcc_pct_per_v);
        $display("  di_pa_dvcc_pct_per_v   = %.4f", di_pa_dvcc_pct_per_v);
        $display("  dgain_dvcc_db_per_v    = %.4f", dgain_dvcc_db_per_v);
        $display("  tau_bias_ns            = %.3f", tau_bias_ns);
        $display("  delay_cas_ns           = %.3f", delay_cas_ns);
        $display("  tau_cas_ns             = %.3f", tau_cas_ns);
        $display("  tau_heat_ns            = %.3f", tau_heat_ns);
        $display("  heat_pa_pct            = %.3f", heat_pa_pct);
        $display("  tau_kick_ns            = %.3f", tau_kick_ns);
        $display("  kick_pa_pct            = %.3f", kick_pa_pct);
    end

endmodule
