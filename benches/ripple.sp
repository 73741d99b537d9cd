Ondavo PA current under 1 MHz rail ripple, trim at zero and full scale
* ------------------------------------------------------------------------------
* ripple.sp    PA current and cascode line under rail ripple
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-5

* Ripple frequency, swept by make ripple-sweep, with 500 steps a period.
* Below 1 MHz the run holds 5.3 periods, above it 2.3 us of settling and 3
* periods.
.param ripple_freq = 1meg
.csparam ripple_freq = {ripple_freq}
.csparam ripple_stop = {max(5.3/ripple_freq, 2.3e-6 + 3/ripple_freq)}
.csparam ripple_step = {0.002/ripple_freq}

* ------------------------------------------------------------------------------
* Host
* ------------------------------------------------------------------------------
* The ripple runs from the start, so the window of the last three periods sees
* a settled bias. reltol is tightened because the figure is a few hundred ppm.

vsupply   host_dc    0          pwl(0 0 100n {vdd})
vripple   host_vcc   host_dc    sin(0 50m {ripple_freq})
rsupply   host_vcc   vcc        0.1
vlogic    vddl       0          {vddl}

xiref     iref  vcc  0  host_iref

xsource   rfin_p  rfin_n  env  0  host_rfsource
venv      env     0       0
xload     rfout_p rfout_n 0       host_load

ven_bias  en_bias_src  0  pwl(0 0 200n 0 200.1n {vddl})
ven_cas   en_cas_src   0  pwl(0 0 220n 0 220.1n {vddl})
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------
* trim_full sets magnitude 15 on both stages. Both signs read alike at fast
* (design notes 10.4), and sign 0 (the p arms) reads 10 ppm worse, so the
* full-scale case runs with it.

.param trim_full=0 trim_sign=0

vtrim_mag   trim_mag_src   0  {vddl*trim_full}
vtrim_sign  trim_sign_src  0  {vddl*trim_full*trim_sign}

xtrim_drv0  trim_drv0  trim_mag_src   vddl  0  host_drive
xtrim_drv1  trim_drv1  trim_mag_src   vddl  0  host_drive
xtrim_drv2  trim_drv2  trim_mag_src   vddl  0  host_drive
xtrim_drv3  trim_drv3  trim_mag_src   vddl  0  host_drive
xtrim_drv4  trim_drv4  trim_sign_src  vddl  0  host_drive
xtrim_pa0   trim_pa0   trim_mag_src   vddl  0  host_drive
xtrim_pa1   trim_pa1   trim_mag_src   vddl  0  host_drive
xtrim_pa2   trim_pa2   trim_mag_src   vddl  0  host_drive
xtrim_pa3   trim_pa3   trim_mag_src   vddl  0  host_drive
xtrim_pa4   trim_pa4   trim_sign_src  vddl  0  host_drive

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+ trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+ sense_drv_p sense_drv_n sense_pa_p sense_pa_n vcc vddl 0 ondavo

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* The PA current is read in the two feed inductors of match_out, whose series
* capacitors block DC, so the figure does not depend on device names in pa.
* Each case writes its own files, and linearize gives the tone its uniform
* steps.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(xdut.vcas_pa) l.xdut.xmatch_out.xlfeedp.lcoil#branch l.xdut.xmatch_out.xlfeedn.lcoil#branch

* code zero
tran $&ripple_step $&ripple_stop 0 $&ripple_step
let ipa = l.xdut.xmatch_out.xlfeedp.lcoil#branch + l.xdut.xmatch_out.xlfeedn.lcoil#branch
let vcas = v(xdut.vcas_pa)
wrdata ripple_zero.dat ipa vcas
linearize ipa
wrdata ripple_zero_tone.dat ipa

* both stages at full scale
alterparam trim_full=1
reset
tran $&ripple_step $&ripple_stop 0 $&ripple_step
let ipa = l.xdut.xmatch_out.xlfeedp.lcoil#branch + l.xdut.xmatch_out.xlfeedn.lcoil#branch
let vcas = v(xdut.vcas_pa)
wrdata ripple_full.dat ipa vcas
linearize ipa
wrdata ripple_full_tone.dat ipa
.endc

.end
