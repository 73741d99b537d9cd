Ondavo bias node settling after a 1% reference step
* ------------------------------------------------------------------------------
* biasstep.sp    Bias node response to a 1% reference step
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-5

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------
* A second host source adds 1 uA to the reference pin at 500 ns. reltol is
* tightened because a bias line moves by well under a millivolt.

vsupply   host_vcc   0         pwl(0 0 100n {vdd})
rsupply   host_vcc   vcc       0.1
vlogic    vddl       0         {vddl}

xiref     iref  vcc  0  host_iref
istep     vcc   iref    pwl(0 0 500n 0 500.1n 1u)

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
+ 0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n vcc vddl 0 ondavo

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* Bias lines, cascode lines and the CE bases behind each R_B.

.control
set num_threads=1

save v(xdut.vb_drv_p) v(xdut.vb_drv_n) v(xdut.vb_pa_p) v(xdut.vb_pa_n) v(xdut.vcas_drv) v(xdut.vcas_pa) v(xdut.drv_in_p) v(xdut.drv_in_n) v(xdut.pa_in_p) v(xdut.pa_in_n)
tran 0.1n 0.8u 0 0.2n

let vb_drv_p   = v(xdut.vb_drv_p)
let vb_drv_n   = v(xdut.vb_drv_n)
let vb_pa_p    = v(xdut.vb_pa_p)
let vb_pa_n    = v(xdut.vb_pa_n)
let vcas_drv   = v(xdut.vcas_drv)
let vcas_pa    = v(xdut.vcas_pa)
let base_drv_p = v(xdut.drv_in_p)
let base_drv_n = v(xdut.drv_in_n)
let base_pa_p  = v(xdut.pa_in_p)
let base_pa_n  = v(xdut.pa_in_n)
set wr_singlescale
set wr_vecnames
wrdata biasstep.dat vb_drv_p vb_drv_n vb_pa_p vb_pa_n vcas_drv vcas_pa base_drv_p base_drv_n base_pa_p base_pa_n
.endc

.end
