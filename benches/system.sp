Ondavo woken by the power sequencer, then a 79 GHz tone
* ------------------------------------------------------------------------------
* system.sp    Whole-circuit gain at 79 GHz after sequencer wake-up
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/sequencer.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The tone starts 55 ns after ready and is recorded from tone_start to
* tone_stop, which leaves 2 ns to settle before the last 80 periods. The
* tone is -35 dBm, about 25 dB under the input compression point, so the
* figure is small-signal gain at every corner.

.param tone_start = 300n
.param tone_stop  = 303.1n
.param pin_dbm    = -35
.param venv       = {sqrt(0.8*exp(0.230258509*pin_dbm))}
.csparam tone_start = {tone_start}
.csparam tone_stop  = {tone_stop}

* ------------------------------------------------------------------------------
* Supplies and host
* ------------------------------------------------------------------------------

vsupply   host_vcc  0  pwl(0 0 100n {vdd})
rsupply   host_vcc  vcc  0.1
vlogic    vddl      0  {vddl}

xiref     iref  vcc  0  host_iref
xsource   rfin_p  rfin_n  env  0  host_rfsource freq=79e9
venv      env  0  pwl(0 0 {tone_start} 0 {tone_start + 0.2n} {venv})
xload     rfout_p  rfout_n  0  host_load

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------
* Rising clock edges fall at 5 ns + k 10 ns. en leaves the host 0.5 ns after
* the edge at 155 ns, so en_bias rises at 165 ns and ready at 245 ns.

vclk_src  clk_src  0  pulse(0 {vddl} 4.95n 100p 100p 4.9n 10n)
vrst_src  rst_src  0  pwl(0 0 120n 0 120.1n {vddl})
ven_src   en_src   0  pwl(0 0 155.45n 0 155.55n {vddl})

xclk      clk    clk_src  vddl  0  host_drive
xrst      rst_n  rst_src  vddl  0  host_drive
xen       en     en_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Sequencer and macro
* ------------------------------------------------------------------------------

xseq  clk rst_n en  0 0 0 0 0  0 0 0 0 0
+     en_bias en_cas ready
+     trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+     trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+     vddl 0  sequencer

xdut  rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+     trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+     trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+     sense_drv_p sense_drv_n sense_pa_p sense_pa_n
+     vcc vddl 0  ondavo

* ------------------------------------------------------------------------------
* Time step
* ------------------------------------------------------------------------------
* ngspice keeps one maximum step for the whole run. This source sets a
* breakpoint every 0.3 ps from the start of the tone, so the wake-up before
* it runs at coarse steps and the tone never sees a step above 0.3 ps.

vstep     step  0  pulse(0 1 {tone_start} 0.3p 0.3p 0 0.6p)
rstep     step  0  1meg

* ------------------------------------------------------------------------------
* Run and data
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(xsource.src_p) v(xsource.src_n) v(rfout_p) v(rfout_n) v(ready)
tran 0.3p $&tone_stop $&tone_start 1n

let vs = v(xsource.src_p) - v(xsource.src_n)
let vout = v(rfout_p) - v(rfout_n)
let ready = v(ready)
linearize vs vout ready
set wr_singlescale
set wr_vecnames
wrdata system.dat vs vout ready
.endc

.end
