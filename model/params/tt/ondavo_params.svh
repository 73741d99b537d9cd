// Hand-filled from the tt rows of the power, quiescent and wakeup benches, to be replaced by make model-params
// ------------------------------------------------------------------------------
// ondavo_params.svh    Model parameters at the typical corner
// ------------------------------------------------------------------------------

localparam string corner                = "tt";
localparam real   vdd_v                 = 2.5;
localparam real   temp_c                = 27.0;

// Small-signal gain of each stage, driver to pa_in, PA from pa_in to rfout
localparam real   gain_drv_76_db        = 14.3;
localparam real   gain_drv_79_db        = 14.0;
localparam real   gain_drv_81_db        = 13.6;
localparam real   phase_drv_76_deg      = 0.0;
localparam real   phase_drv_79_deg      = 0.0;
localparam real   phase_drv_81_deg      = 0.0;
localparam real   gain_pa_76_db         = 16.0;
localparam real   gain_pa_79_db         = 16.2;
localparam real   gain_pa_81_db         = 16.1;
localparam real   phase_pa_76_deg       = 0.0;
localparam real   phase_pa_79_deg       = 0.0;
localparam real   phase_pa_81_deg       = 0.0;

// Compression
localparam real   vsat_drv_v            = 0.56;
localparam real   smooth_drv            = 1.5;
localparam real   vsat_pa_v             = 2.4;
localparam real   smooth_pa             = 1.5;

// Currents and their rise with drive
localparam real   i_drv_ma              = 6.24;
localparam real   i_pa_ma               = 33.0;
localparam real   i_bias_ma             = 5.4;
localparam real   i_leak_ua             = 0.34;
localparam real   rise_drv_pct          = 30.0;
localparam real   rise_pa_pct           = 100.0;

// Rail sensitivity
localparam real   di_drv_dvcc_pct_per_v = 2.0;
localparam real   di_pa_dvcc_pct_per_v  = 2.0;
localparam real   dgain_dvcc_db_per_v   = 1.0;

// Wake-up
localparam real   tau_bias_ns           = 3.0;
localparam real   tau_cas_ns            = 3.0;
localparam real   tau_heat_ns           = 5.4;
localparam real   heat_pa_pct           = 3.0;
localparam real   delay_cas_ns          = 9.0;
localparam real   tau_kick_ns           = 4.0;
localparam real   kick_pa_pct           = 40.0;
localparam real   pull_pa_pct_per_v2    = 96.0;
localparam real   vmax_pa_v             = 2.8;
localparam real   pull_limit_v          = 0.26;
