// Test parameters of known answer, written for tests/test_model.tcl
// ------------------------------------------------------------------------------
// ondavo_params.svh    Linear driver and a known Rapp PA
// ------------------------------------------------------------------------------

localparam string corner                = "test";
localparam real   vdd_v                 = 2.5;
localparam real   temp_c                = 27.0;
localparam real   gain_drv_76_db        = 10.0;
localparam real   gain_drv_79_db        = 10.0;
localparam real   gain_drv_81_db        = 10.0;
localparam real   phase_drv_76_deg      = 0.0;
localparam real   phase_drv_79_deg      = 0.0;
localparam real   phase_drv_81_deg      = 0.0;
localparam real   gain_pa_76_db         = 20.0;
localparam real   gain_pa_79_db         = 20.0;
localparam real   gain_pa_81_db         = 20.0;
localparam real   phase_pa_76_deg       = 0.0;
localparam real   phase_pa_79_deg       = 0.0;
localparam real   phase_pa_81_deg       = 0.0;
localparam real   vsat_drv_v            = 1.0e6;
localparam real   smooth_drv            = 1.0;
localparam real   vsat_pa_v             = 2.0;
localparam real   smooth_pa             = 1.5;
localparam real   i_drv_ma              = 6.0;
localparam real   i_pa_ma               = 35.0;
localparam real   i_bias_ma             = 3.0;
localparam real   i_leak_ua             = 0.5;
localparam real   rise_drv_pct          = 0.0;
localparam real   rise_pa_pct           = 0.0;
localparam real   di_drv_dvcc_pct_per_v = 0.0;
localparam real   di_pa_dvcc_pct_per_v  = 0.0;
localparam real   dgain_dvcc_db_per_v   = 0.0;
localparam real   tau_bias_ns           = 5.0;
localparam real   delay_cas_ns          = 10.0;
localparam real   tau_cas_ns            = 1.0;
localparam real   tau_heat_ns           = 5.0;
localparam real   heat_pa_pct           = 0.0;
localparam real   tau_kick_ns           = 3.0;
localparam real   kick_pa_pct           = 0.0;
localparam real   pull_pa_pct_per_v2    = 0.0;
localparam real   vmax_pa_v             = 10.0;
localparam real   pull_limit_v          = 0.3;
