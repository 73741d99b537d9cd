Ondavo power-down current with both enables low
* ------------------------------------------------------------------------------
* powerdown.sp    Rail, reference and logic supply current in power-down
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------
* The rail ramps from 0 V with both enables held low, so every clamp must hold
* from the first nanosecond.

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

ven_bias  en_bias_src  0  0
ven_cas   en_cas_src   0  0
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ 0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n dut_vcc dut_vddl 0 ondavo

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1

save v(iref) i(vsense_vcc) i(vsense_iref) i(vsense_vddl)
tran 1n 2u

let current = 1e6*(i(vsense_vcc) + i(vsense_iref) + i(vsense_vddl))
* magnitude, because the pin leakage may flow either way
let pin_current = 1e6*abs(i(vsense_iref))
meas tran current_ua avg current from=1.5u to=2u
meas tran iref_pin_v avg v(iref) from=1.5u to=2u
meas tran iref_pin_ua avg pin_current from=1.5u to=2u
.endc

.end
