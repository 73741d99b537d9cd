* ------------------------------------------------------------------------------
* power_chain.spice    Host and macro of the power sweeps
* ------------------------------------------------------------------------------
* Included by power.sp and power_fine.sp, which add the drive levels and the
* level_end vector.

* ------------------------------------------------------------------------------
* Supplies and host
* ------------------------------------------------------------------------------

vsupply  supply  0  {vdd}
rsupply  supply  vcc  0.1
vlogic   vddl  0  {vddl}
xiref    iref  vcc  0  host_iref

* Carrier, 79 GHz for the rows, swept by make op1db-band
.param rf_freq = 79e9
.csparam rf_freq = {rf_freq}

xsource  rfin_p rfin_n env 0  host_rfsource freq={rf_freq}
xload    rfout_p rfout_n 0    host_load

* ------------------------------------------------------------------------------
* Macro, woken, trim codes at zero
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref vddl vddl
+    0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n vcc vddl 0 ondavo

* Gear integration, because trapezoidal integration of the PA rings at 79 GHz
* until the step collapses. trtol is raised to 100, because with the default
* the compressed levels reject a third of their steps and take three times as
* long. The 0.3 ps step limit still holds 42 points a period (design notes
* 7.14 and 7.15).
.options method=gear trtol=100

* Absolute tolerances of 100 pA and 100 uV, as in sparam and the mismatch
* bench, because the operating point at slow process and 125 C stops with
* tighter ones: first with the two-pair driver (design notes 7.17), then
* with the rhigh and rppd trim legs at 1e-11 and 1e-5 (design notes 5.12)
.option abstol=1e-10 vntol=1e-4
