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
* Each state starts from a rail ramp with the enables already at their levels,
* so the clamps and the bias start together.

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
ben_bias  en_bias_src  0  v = v(vddl)*bias_state
ben_cas   en_cas_src   0  v = v(vddl)*cas_state
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ 0 0 0 0 0 0 0 0 0 0 dut_vcc dut_vddl 0 ondavo

* ------------------------------------------------------------------------------
* States
* ------------------------------------------------------------------------------
* Vce and base current of every HBT, then the total of vcc, the reference pin
* and vddl. An HBT above 1.6 V Vce must show a base held by a low impedance.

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
  save v(xdut.follow_drv_p) v(xdut.xbias.emit_drv_p) @q.xdut.xbias.xqref_drv_p.qnpn13g2[ib] v(dut_vcc)
  save v(xdut.xbias.sense_drv_p) @q.xdut.xbias.xqhelp_drv_p.qnpn13g2[ib] v(xdut.follow_drv_n) v(xdut.xbias.emit_drv_n)
  save @q.xdut.xbias.xqref_drv_n.qnpn13g2[ib] v(xdut.xbias.sense_drv_n) @q.xdut.xbias.xqhelp_drv_n.qnpn13g2[ib] v(xdut.follow_pa_p)
  save v(xdut.xbias.emit_pa_p) @q.xdut.xbias.xqref_pa_p.qnpn13g2[ib] v(xdut.xbias.sense_pa_p) @q.xdut.xbias.xqhelp_pa_p.qnpn13g2[ib]
  save v(xdut.follow_pa_n) v(xdut.xbias.emit_pa_n) @q.xdut.xbias.xqref_pa_n.qnpn13g2[ib] v(xdut.xbias.sense_pa_n)
  save @q.xdut.xbias.xqhelp_pa_n.qnpn13g2[ib] v(xdut.vcas_drv) @q.xdut.xbias.xqshunt_drv.qnpn13g2[ib] v(xdut.vcas_pa)
  save @q.xdut.xbias.xqshunt_pa.qnpn13g2[ib] v(xdut.xdriver.mid_p) @q.xdut.xdriver.xqcep1.qnpn13g2[ib] v(xdut.drv_out_p)
  save @q.xdut.xdriver.xqcbp1.qnpn13g2[ib] v(xdut.xdriver.mid_n) @q.xdut.xdriver.xqcen1.qnpn13g2[ib] v(xdut.drv_out_n)
  save @q.xdut.xdriver.xqcbn1.qnpn13g2[ib] v(xdut.xpa.mid_p) @q.xdut.xpa.xqcep1.qnpn13g2[ib] v(xdut.pa_out_p)
  save @q.xdut.xpa.xqcbp1.qnpn13g2[ib] @q.xdut.xpa.xqcep2.qnpn13g2[ib] @q.xdut.xpa.xqcbp2.qnpn13g2[ib] v(xdut.xpa.mid_n)
  save @q.xdut.xpa.xqcen1.qnpn13g2[ib] v(xdut.pa_out_n) @q.xdut.xpa.xqcbn1.qnpn13g2[ib] @q.xdut.xpa.xqcen2.qnpn13g2[ib]
  save @q.xdut.xpa.xqcbn2.qnpn13g2[ib]
  tran 1n 1u
  echo "state en_bias en_cas = $state"
  let vce_qref_drv_p = v(xdut.follow_drv_p) - v(xdut.xbias.emit_drv_p)
  let ib_qref_drv_p = 1e6*@q.xdut.xbias.xqref_drv_p.qnpn13g2[ib]
  meas tran vce_qref_drv_p_v avg vce_qref_drv_p from=800n to=1u
  meas tran ib_qref_drv_p_ua avg ib_qref_drv_p from=800n to=1u
  let vce_qhelp_drv_p = v(dut_vcc) - v(xdut.xbias.sense_drv_p)
  let ib_qhelp_drv_p = 1e6*@q.xdut.xbias.xqhelp_drv_p.qnpn13g2[ib]
  meas tran vce_qhelp_drv_p_v avg vce_qhelp_drv_p from=800n to=1u
  meas tran ib_qhelp_drv_p_ua avg ib_qhelp_drv_p from=800n to=1u
  let vce_qref_drv_n = v(xdut.follow_drv_n) - v(xdut.xbias.emit_drv_n)
  let ib_qref_drv_n = 1e6*@q.xdut.xbias.xqref_drv_n.qnpn13g2[ib]
  meas tran vce_qref_drv_n_v avg vce_qref_drv_n from=800n to=1u
  meas tran ib_qref_drv_n_ua avg ib_qref_drv_n from=800n to=1u
  let vce_qhelp_drv_n = v(dut_vcc) - v(xdut.xbias.sense_drv_n)
  let ib_qhelp_drv_n = 1e6*@q.xdut.xbias.xqhelp_drv_n.qnpn13g2[ib]
  meas tran vce_qhelp_drv_n_v avg vce_qhelp_drv_n from=800n to=1u
  meas tran ib_qhelp_drv_n_ua avg ib_qhelp_drv_n from=800n to=1u
  let vce_qref_pa_p = v(xdut.follow_pa_p) - v(xdut.xbias.emit_pa_p)
  let ib_qref_pa_p = 1e6*@q.xdut.xbias.xqref_pa_p.qnpn13g2[ib]
  meas tran vce_qref_pa_p_v avg vce_qref_pa_p from=800n to=1u
  meas tran ib_qref_pa_p_ua avg ib_qref_pa_p from=800n to=1u
  let vce_qhelp_pa_p = v(dut_vcc) - v(xdut.xbias.sense_pa_p)
  let ib_qhelp_pa_p = 1e6*@q.xdut.xbias.xqhelp_pa_p.qnpn13g2[ib]
  meas tran vce_qhelp_pa_p_v avg vce_qhelp_pa_p from=800n to=1u
  meas tran ib_qhelp_pa_p_ua avg ib_qhelp_pa_p from=800n to=1u
  let vce_qref_pa_n = v(xdut.follow_pa_n) - v(xdut.xbias.emit_pa_n)
  let ib_qref_pa_n = 1e6*@q.xdut.xbias.xqref_pa_n.qnpn13g2[ib]
  meas tran vce_qref_pa_n_v avg vce_qref_pa_n from=800n to=1u
  meas tran ib_qref_pa_n_ua avg ib_qref_pa_n from=800n to=1u
  let vce_qhelp_pa_n = v(dut_vcc) - v(xdut.xbias.sense_pa_n)
  let ib_qhelp_pa_n = 1e6*@q.xdut.xbias.xqhelp_pa_n.qnpn13g2[ib]
  meas tran vce_qhelp_pa_n_v avg vce_qhelp_pa_n from=800n to=1u
  meas tran ib_qhelp_pa_n_ua avg ib_qhelp_pa_n from=800n to=1u
  let vce_qshunt_drv = v(xdut.vcas_drv)
  let ib_qshunt_drv = 1e6*@q.xdut.xbias.xqshunt_drv.qnpn13g2[ib]
  meas tran vce_qshunt_drv_v avg vce_qshunt_drv from=800n to=1u
  meas tran ib_qshunt_drv_ua avg ib_qshunt_drv from=800n to=1u
  let vce_qshunt_pa = v(xdut.vcas_pa)
  let ib_qshunt_pa = 1e6*@q.xdut.xbias.xqshunt_pa.qnpn13g2[ib]
  meas tran vce_qshunt_pa_v avg vce_qshunt_pa from=800n to=1u
  meas tran ib_qshunt_pa_ua avg ib_qshunt_pa from=800n to=1u
  let vce_drv_ce_p = v(xdut.xdriver.mid_p)
  let ib_drv_ce_p = 1e6*@q.xdut.xdriver.xqcep1.qnpn13g2[ib]
  meas tran vce_drv_ce_p_v avg vce_drv_ce_p from=800n to=1u
  meas tran ib_drv_ce_p_ua avg ib_drv_ce_p from=800n to=1u
  let vce_drv_cb_p = v(xdut.drv_out_p) - v(xdut.xdriver.mid_p)
  let ib_drv_cb_p = 1e6*@q.xdut.xdriver.xqcbp1.qnpn13g2[ib]
  meas tran vce_drv_cb_p_v avg vce_drv_cb_p from=800n to=1u
  meas tran ib_drv_cb_p_ua avg ib_drv_cb_p from=800n to=1u
  let vce_drv_ce_n = v(xdut.xdriver.mid_n)
  let ib_drv_ce_n = 1e6*@q.xdut.xdriver.xqcen1.qnpn13g2[ib]
  meas tran vce_drv_ce_n_v avg vce_drv_ce_n from=800n to=1u
  meas tran ib_drv_ce_n_ua avg ib_drv_ce_n from=800n to=1u
  let vce_drv_cb_n = v(xdut.drv_out_n) - v(xdut.xdriver.mid_n)
  let ib_drv_cb_n = 1e6*@q.xdut.xdriver.xqcbn1.qnpn13g2[ib]
  meas tran vce_drv_cb_n_v avg vce_drv_cb_n from=800n to=1u
  meas tran ib_drv_cb_n_ua avg ib_drv_cb_n from=800n to=1u
  let vce_pa_ce_p1 = v(xdut.xpa.mid_p)
  let ib_pa_ce_p1 = 1e6*@q.xdut.xpa.xqcep1.qnpn13g2[ib]
  meas tran vce_pa_ce_p1_v avg vce_pa_ce_p1 from=800n to=1u
  meas tran ib_pa_ce_p1_ua avg ib_pa_ce_p1 from=800n to=1u
  let vce_pa_cb_p1 = v(xdut.pa_out_p) - v(xdut.xpa.mid_p)
  let ib_pa_cb_p1 = 1e6*@q.xdut.xpa.xqcbp1.qnpn13g2[ib]
  meas tran vce_pa_cb_p1_v avg vce_pa_cb_p1 from=800n to=1u
  meas tran ib_pa_cb_p1_ua avg ib_pa_cb_p1 from=800n to=1u
  let vce_pa_ce_p2 = v(xdut.xpa.mid_p)
  let ib_pa_ce_p2 = 1e6*@q.xdut.xpa.xqcep2.qnpn13g2[ib]
  meas tran vce_pa_ce_p2_v avg vce_pa_ce_p2 from=800n to=1u
  meas tran ib_pa_ce_p2_ua avg ib_pa_ce_p2 from=800n to=1u
  let vce_pa_cb_p2 = v(xdut.pa_out_p) - v(xdut.xpa.mid_p)
  let ib_pa_cb_p2 = 1e6*@q.xdut.xpa.xqcbp2.qnpn13g2[ib]
  meas tran vce_pa_cb_p2_v avg vce_pa_cb_p2 from=800n to=1u
  meas tran ib_pa_cb_p2_ua avg ib_pa_cb_p2 from=800n to=1u
  let vce_pa_ce_n1 = v(xdut.xpa.mid_n)
  let ib_pa_ce_n1 = 1e6*@q.xdut.xpa.xqcen1.qnpn13g2[ib]
  meas tran vce_pa_ce_n1_v avg vce_pa_ce_n1 from=800n to=1u
  meas tran ib_pa_ce_n1_ua avg ib_pa_ce_n1 from=800n to=1u
  let vce_pa_cb_n1 = v(xdut.pa_out_n) - v(xdut.xpa.mid_n)
  let ib_pa_cb_n1 = 1e6*@q.xdut.xpa.xqcbn1.qnpn13g2[ib]
  meas tran vce_pa_cb_n1_v avg vce_pa_cb_n1 from=800n to=1u
  meas tran ib_pa_cb_n1_ua avg ib_pa_cb_n1 from=800n to=1u
  let vce_pa_ce_n2 = v(xdut.xpa.mid_n)
  let ib_pa_ce_n2 = 1e6*@q.xdut.xpa.xqcen2.qnpn13g2[ib]
  meas tran vce_pa_ce_n2_v avg vce_pa_ce_n2 from=800n to=1u
  meas tran ib_pa_ce_n2_ua avg ib_pa_ce_n2 from=800n to=1u
  let vce_pa_cb_n2 = v(xdut.pa_out_n) - v(xdut.xpa.mid_n)
  let ib_pa_cb_n2 = 1e6*@q.xdut.xpa.xqcbn2.qnpn13g2[ib]
  meas tran vce_pa_cb_n2_v avg vce_pa_cb_n2 from=800n to=1u
  meas tran ib_pa_cb_n2_ua avg ib_pa_cb_n2 from=800n to=1u
  let current = 1e6*(i(vsense_vcc) + i(vsense_iref) + i(vsense_vddl))
  meas tran current_ua avg current from=800n to=1u
end
.endc

.end
