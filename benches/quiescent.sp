Ondavo quiescent power and bias state after wake-up
* ------------------------------------------------------------------------------
* quiescent.sp    Idle power, reference pin, cascode base current, headroom
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------
* The rail ramps from 0 V so that the HBT self-heating starts from a defined
* state. The enables follow once the rail has settled.

vsupply   host_vcc   0         pwl(0 0 100n {vdd})
rsupply   host_vcc   vcc       0.1
vlogic    vddl       0         {vddl}

xiref     iref_host  vcc  0    host_iref
vsense_iref  iref_host  iref   0
vsense_vcc   vcc        dut_vcc  0

xsource   rfin_p  rfin_n  env  0  host_rfsource
venv      env     0       0
xload     rfout_p rfout_n 0       host_load

ven_bias  en_bias_src  0  pwl(0 0 200n 0 200.1n {vddl})
ven_cas   en_cas_src   0  pwl(0 0 220n 0 220.1n {vddl})
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ 0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n dut_vcc vddl 0 ondavo

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1

save v(dut_vcc) v(iref) i(vsense_vcc) i(vsense_iref)
save v(xdut.vcas_pa) v(xdut.cb_pa_p) v(xdut.cb_pa_n) v(xdut.vcas_drv) v(xdut.cb_drv_p) v(xdut.cb_drv_n)
save v(xdut.drv_out_p) v(xdut.drv_out_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n) v(xdut.drv_in_p) v(xdut.drv_in_n)
save v(xdut.pa_out_p) v(xdut.pa_out_n) v(xdut.xpa.mid_p) v(xdut.xpa.mid_n) v(xdut.pa_in_p) v(xdut.pa_in_n)
save @q.xdut.xdriver.xqcbp1.qnpn13g2[ib] @q.xdut.xdriver.xqcbn1.qnpn13g2[ib]
save v(xdut.vhelp_pa) v(xdut.xpa.sense_p) v(xdut.xpa.sense_n)
tran 0.1n 1u

* macro power, the host reference mirror excluded
let power = 1000*(v(dut_vcc)*i(vsense_vcc) + v(iref)*i(vsense_iref))
meas tran power_mw avg power from=900n to=1u
meas tran iref_pin_v avg v(iref) from=900n to=1u

* net current into the CB bases of each stage
* The drawn pa's devices lose their names in extraction, so its CB base
* current is read as the drop across its two cascode feed resistors, taken
* at their nominal 18.3 ohm.
let icb_pa = 1e6*(2*v(xdut.vcas_pa) - v(xdut.cb_pa_p) - v(xdut.cb_pa_n))/18.3
let icb_drv = 1e6*(@q.xdut.xdriver.xqcbp1.qnpn13g2[ib] + @q.xdut.xdriver.xqcbn1.qnpn13g2[ib])
meas tran icb_pa_ua avg icb_pa from=900n to=1u
meas tran icb_drv_ua avg icb_drv from=900n to=1u
let icb_least = icb_pa_ua
if icb_drv_ua < icb_pa_ua
  let icb_least = icb_drv_ua
end
echo "icb_net_ua = $&icb_least"

* collector-base voltage at rest of each arm's CB and CE, read on nets
* because the drawn pa's devices lose their names in extraction
let vcb_cb_drv_p = v(xdut.drv_out_p) - v(xdut.cb_drv_p)
let vcb_cb_drv_n = v(xdut.drv_out_n) - v(xdut.cb_drv_n)
let vcb_cb_pa_p  = v(xdut.pa_out_p) - v(xdut.cb_pa_p)
let vcb_cb_pa_n  = v(xdut.pa_out_n) - v(xdut.cb_pa_n)
let vcb_ce_drv_p = v(xdut.xdriver.mid_p) - v(xdut.drv_in_p)
let vcb_ce_drv_n = v(xdut.xdriver.mid_n) - v(xdut.drv_in_n)
let vcb_ce_pa_p  = v(xdut.xpa.mid_p) - v(xdut.pa_in_p)
let vcb_ce_pa_n  = v(xdut.xpa.mid_n) - v(xdut.pa_in_n)
meas tran cb_drv_p_v avg vcb_cb_drv_p from=900n to=1u
meas tran cb_drv_n_v avg vcb_cb_drv_n from=900n to=1u
meas tran cb_pa_p_v  avg vcb_cb_pa_p  from=900n to=1u
meas tran cb_pa_n_v  avg vcb_cb_pa_n  from=900n to=1u
meas tran ce_drv_p_v avg vcb_ce_drv_p from=900n to=1u
meas tran ce_drv_n_v avg vcb_ce_drv_n from=900n to=1u
meas tran ce_pa_p_v  avg vcb_ce_pa_p  from=900n to=1u
meas tran ce_pa_n_v  avg vcb_ce_pa_n  from=900n to=1u
meas tran vcas_drv_v avg v(xdut.vcas_drv) from=900n to=1u
meas tran vcas_pa_v  avg v(xdut.vcas_pa)  from=900n to=1u
meas tran vhelp_pa_v avg v(xdut.vhelp_pa) from=900n to=1u

* collector-emitter voltage of the PA beta helpers, on the helper line
let vce_help_p = v(xdut.vhelp_pa) - v(xdut.xpa.sense_p)
let vce_help_n = v(xdut.vhelp_pa) - v(xdut.xpa.sense_n)
meas tran help_p_vce_v avg vce_help_p from=900n to=1u
meas tran help_n_vce_v avg vce_help_n from=900n to=1u

let cb_least = cb_drv_p_v
if cb_drv_n_v < cb_least
  let cb_least = cb_drv_n_v
end
if cb_pa_p_v < cb_least
  let cb_least = cb_pa_p_v
end
if cb_pa_n_v < cb_least
  let cb_least = cb_pa_n_v
end
let ce_least = ce_drv_p_v
if ce_drv_n_v < ce_least
  let ce_least = ce_drv_n_v
end
if ce_pa_p_v < ce_least
  let ce_least = ce_pa_p_v
end
if ce_pa_n_v < ce_least
  let ce_least = ce_pa_n_v
end
echo "cb_headroom_v = $&cb_least"
echo "ce_headroom_v = $&ce_least"
.endc

.end
