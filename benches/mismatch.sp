Ondavo arm current balance of one mismatch sample
* ------------------------------------------------------------------------------
* mismatch.sp    Arm currents of both stages, trim codes at zero
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------

vsupply   host_vcc     0     pwl(0 0 100n {vdd})
rsupply   host_vcc     vcc   0.1
vlogic    vddl         0     {vddl}

xiref     iref  vcc  0  host_iref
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
+ 0 0 0 0 0 0 0 0 0 0 vcc vddl 0 ondavo

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Each arm's collector current is read in its own shunt feed inductor, so the
* figure stays valid when the stages are drawn.

.control
set num_threads=1

save l.xdut.xmatch_out.xlfeedp.lcoil#branch l.xdut.xmatch_out.xlfeedn.lcoil#branch
save l.xdut.xmatch_mid.xlfeedp.lcoil#branch l.xdut.xmatch_mid.xlfeedn.lcoil#branch
tran 0.1n 600n

meas tran pa_p avg l.xdut.xmatch_out.xlfeedp.lcoil#branch from=500n to=600n
meas tran pa_n avg l.xdut.xmatch_out.xlfeedn.lcoil#branch from=500n to=600n
meas tran drv_p avg l.xdut.xmatch_mid.xlfeedp.lcoil#branch from=500n to=600n
meas tran drv_n avg l.xdut.xmatch_mid.xlfeedn.lcoil#branch from=500n to=600n

* arm difference over the stage mean, worst stage
let pa_pct = 200*abs(pa_p - pa_n)/(pa_p + pa_n)
let drv_pct = 200*abs(drv_p - drv_n)/(drv_p + drv_n)
let worst = pa_pct
if drv_pct > pa_pct
  let worst = drv_pct
end
echo "pa_imbalance_pct = $&pa_pct"
echo "drv_imbalance_pct = $&drv_pct"
echo "arm_imbalance_pct = $&worst"
.endc

.end
