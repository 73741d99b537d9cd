Ondavo HBT stress and current in the four enable states
* ------------------------------------------------------------------------------
* powerdown_states.sp    HBT stress in every enable state
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------
* The rail ramps from 0 V with both enables low. The state is applied at
* 300 ns through the kit buffers, once the rail and the clamps have settled,
* because a bias that starts during the ramp can stall the HBT self-heating.

vsupply   host_vcc   0         pwl(0 0 100n {vdd})
rsupply   host_vcc   vcc       0.1
vlogic    vddl       0         {vddl}

xiref     iref_host  vcc  0    host_iref
vsense_iref  iref_host  iref      0
vsense_vcc   vcc        dut_vcc   0
vsense_vddl  vddl       dut_vddl  0

xsource   rfin_p  rfin_n  env  0  host_rfsource
venv      env     0       0
xload     rfout_p rfout_n 0       host_load

.param bias_state=0 cas_state=0
ven_bias  en_bias_src  0  pwl(0 0 300n 0 300.1n {vddl*bias_state})
ven_cas   en_cas_src   0  pwl(0 0 320n 0 320.1n {vddl*cas_state})
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ 0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n dut_vcc dut_vddl 0 ondavo

* ------------------------------------------------------------------------------
* States
* ------------------------------------------------------------------------------
* Every figure carries its state (s00, s10, s01, s11 for en_bias en_cas). An
* HBT above 1.6 V Vce must show a base held by a low impedance.

.control
set num_threads=1

foreach state 00 10 01 11
  if $state = 00
    alterparam bias_state = 0
    alterparam cas_state = 0
  end
  if $state = 10
    alterparam bias_state = 1
    alterparam cas_state = 0
  end
  if $state = 01
    alterparam bias_state = 0
    alterparam cas_state = 1
  end
  if $state = 11
    alterparam bias_state = 1
    alterparam cas_state = 1
  end
  reset
  save v(iref) i(vsense_vcc) i(vsense_iref) i(vsense_vddl)
  save v(xdut.follow_drv_p) v(xdut.xbias.emit_drv_p) v(dut_vcc) v(xdut.xbias.sense_drv_p)
  save v(xdut.follow_drv_n) v(xdut.xbias.emit_drv_n) v(xdut.xbias.sense_drv_n) v(xdut.follow_pa_p)
  save v(xdut.xpa.emit_p) v(xdut.xpa.sense_p) v(xdut.follow_pa_n) v(xdut.xpa.emit_n)
  save v(xdut.xpa.sense_n) v(xdut.xbias.mirror_cascode) v(xdut.xbias.pfeed_mid) v(xdut.xbias.vsrc_gate)
  save v(xdut.xbias.vfeed_mid) v(xdut.vcas_drv) v(xdut.vcas_pa) v(xdut.xdriver.mid_p) v(xdut.drv_out_p)
  save v(xdut.xdriver.mid_n) v(xdut.drv_out_n) v(xdut.xpa.mid_p) v(xdut.pa_out_p) v(xdut.xpa.mid_n)
  save v(xdut.pa_out_n) @q.xdut.xbias.xqref_drv_p.qnpn13g2[ib] @q.xdut.xbias.xqhelp_drv_p.qnpn13g2[ib]
  save @q.xdut.xbias.xqref_drv_n.qnpn13g2[ib] @q.xdut.xbias.xqhelp_drv_n.qnpn13g2[ib] @q.xdut.xpa.xqref_pa_p.qnpn13g2[ib]
  save @q.xdut.xpa.xqhelp_pa_p.qnpn13g2[ib] @q.xdut.xpa.xqref_pa_n.qnpn13g2[ib] @q.xdut.xpa.xqhelp_pa_n.qnpn13g2[ib]
  save @q.xdut.xbias.xqfeedc.qnpn13g2[ib] @q.xdut.xbias.xqvfeedc.qnpn13g2[ib] @q.xdut.xbias.xqsense_drv.qnpn13g2[ib]
  save @q.xdut.xbias.xqsense_pa.qnpn13g2[ib] @q.xdut.xbias.xqsense_help.qnpn13g2[ib] v(xdut.vhelp_pa)
  save v(xdut.xbias.cgate_drv) v(xdut.xbias.cgate_pa) v(xdut.xbias.cgate_help)
  save @q.xdut.xdriver.xqcep1.qnpn13g2[ib] @q.xdut.xdriver.xqcbp1.qnpn13g2[ib]
  save @q.xdut.xdriver.xqcen1.qnpn13g2[ib] @q.xdut.xdriver.xqcbn1.qnpn13g2[ib] @q.xdut.xpa.xqcep1.qnpn13g2[ib]
  save @q.xdut.xpa.xqcbp1.qnpn13g2[ib] @q.xdut.xpa.xqcep2.qnpn13g2[ib] @q.xdut.xpa.xqcbp2.qnpn13g2[ib]
  save @q.xdut.xpa.xqcen1.qnpn13g2[ib] @q.xdut.xpa.xqcbn1.qnpn13g2[ib] @q.xdut.xpa.xqcen2.qnpn13g2[ib]
  save @q.xdut.xpa.xqcbn2.qnpn13g2[ib]
  tran 1n 1.5u

  let vce = v(xdut.follow_drv_p) - v(xdut.xbias.emit_drv_p)
  let ib = 1e6*@q.xdut.xbias.xqref_drv_p.qnpn13g2[ib]
  meas tran vce_qref_drv_p_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qref_drv_p_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(dut_vcc) - v(xdut.xbias.sense_drv_p)
  let ib = 1e6*@q.xdut.xbias.xqhelp_drv_p.qnpn13g2[ib]
  meas tran vce_qhelp_drv_p_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qhelp_drv_p_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.follow_drv_n) - v(xdut.xbias.emit_drv_n)
  let ib = 1e6*@q.xdut.xbias.xqref_drv_n.qnpn13g2[ib]
  meas tran vce_qref_drv_n_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qref_drv_n_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(dut_vcc) - v(xdut.xbias.sense_drv_n)
  let ib = 1e6*@q.xdut.xbias.xqhelp_drv_n.qnpn13g2[ib]
  meas tran vce_qhelp_drv_n_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qhelp_drv_n_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.follow_pa_p) - v(xdut.xpa.emit_p)
  let ib = 1e6*@q.xdut.xpa.xqref_pa_p.qnpn13g2[ib]
  meas tran vce_qref_pa_p_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qref_pa_p_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.vhelp_pa) - v(xdut.xpa.sense_p)
  let ib = 1e6*@q.xdut.xpa.xqhelp_pa_p.qnpn13g2[ib]
  meas tran vce_qhelp_pa_p_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qhelp_pa_p_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.follow_pa_n) - v(xdut.xpa.emit_n)
  let ib = 1e6*@q.xdut.xpa.xqref_pa_n.qnpn13g2[ib]
  meas tran vce_qref_pa_n_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qref_pa_n_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.vhelp_pa) - v(xdut.xpa.sense_n)
  let ib = 1e6*@q.xdut.xpa.xqhelp_pa_n.qnpn13g2[ib]
  meas tran vce_qhelp_pa_n_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qhelp_pa_n_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xbias.mirror_cascode) - v(xdut.xbias.pfeed_mid)
  let ib = 1e6*@q.xdut.xbias.xqfeedc.qnpn13g2[ib]
  meas tran vce_qfeedc_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qfeedc_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xbias.vsrc_gate) - v(xdut.xbias.vfeed_mid)
  let ib = 1e6*@q.xdut.xbias.xqvfeedc.qnpn13g2[ib]
  meas tran vce_qvfeedc_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qvfeedc_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xbias.cgate_drv)
  let ib = 1e6*@q.xdut.xbias.xqsense_drv.qnpn13g2[ib]
  meas tran vce_qsense_drv_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qsense_drv_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xbias.cgate_pa)
  let ib = 1e6*@q.xdut.xbias.xqsense_pa.qnpn13g2[ib]
  meas tran vce_qsense_pa_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qsense_pa_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xbias.cgate_help)
  let ib = 1e6*@q.xdut.xbias.xqsense_help.qnpn13g2[ib]
  meas tran vce_qsense_help_s$state avg vce from=1.3u to=1.5u
  meas tran ib_qsense_help_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xdriver.mid_p)
  let ib = 1e6*@q.xdut.xdriver.xqcep1.qnpn13g2[ib]
  meas tran vce_drv_ce_p_s$state avg vce from=1.3u to=1.5u
  meas tran ib_drv_ce_p_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.drv_out_p) - v(xdut.xdriver.mid_p)
  let ib = 1e6*@q.xdut.xdriver.xqcbp1.qnpn13g2[ib]
  meas tran vce_drv_cb_p_s$state avg vce from=1.3u to=1.5u
  meas tran ib_drv_cb_p_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xdriver.mid_n)
  let ib = 1e6*@q.xdut.xdriver.xqcen1.qnpn13g2[ib]
  meas tran vce_drv_ce_n_s$state avg vce from=1.3u to=1.5u
  meas tran ib_drv_ce_n_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.drv_out_n) - v(xdut.xdriver.mid_n)
  let ib = 1e6*@q.xdut.xdriver.xqcbn1.qnpn13g2[ib]
  meas tran vce_drv_cb_n_s$state avg vce from=1.3u to=1.5u
  meas tran ib_drv_cb_n_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xpa.mid_p)
  let ib = 1e6*@q.xdut.xpa.xqcep1.qnpn13g2[ib]
  meas tran vce_pa_ce_p1_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_ce_p1_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.pa_out_p) - v(xdut.xpa.mid_p)
  let ib = 1e6*@q.xdut.xpa.xqcbp1.qnpn13g2[ib]
  meas tran vce_pa_cb_p1_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_cb_p1_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xpa.mid_p)
  let ib = 1e6*@q.xdut.xpa.xqcep2.qnpn13g2[ib]
  meas tran vce_pa_ce_p2_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_ce_p2_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.pa_out_p) - v(xdut.xpa.mid_p)
  let ib = 1e6*@q.xdut.xpa.xqcbp2.qnpn13g2[ib]
  meas tran vce_pa_cb_p2_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_cb_p2_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xpa.mid_n)
  let ib = 1e6*@q.xdut.xpa.xqcen1.qnpn13g2[ib]
  meas tran vce_pa_ce_n1_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_ce_n1_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.pa_out_n) - v(xdut.xpa.mid_n)
  let ib = 1e6*@q.xdut.xpa.xqcbn1.qnpn13g2[ib]
  meas tran vce_pa_cb_n1_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_cb_n1_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.xpa.mid_n)
  let ib = 1e6*@q.xdut.xpa.xqcen2.qnpn13g2[ib]
  meas tran vce_pa_ce_n2_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_ce_n2_ua_s$state avg ib from=1.3u to=1.5u

  let vce = v(xdut.pa_out_n) - v(xdut.xpa.mid_n)
  let ib = 1e6*@q.xdut.xpa.xqcbn2.qnpn13g2[ib]
  meas tran vce_pa_cb_n2_s$state avg vce from=1.3u to=1.5u
  meas tran ib_pa_cb_n2_ua_s$state avg ib from=1.3u to=1.5u
  let current = 1e6*(i(vsense_vcc) + i(vsense_iref) + i(vsense_vddl))
  meas tran current_ua_s$state avg current from=1.3u to=1.5u
end
.endc

.end
