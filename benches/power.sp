Ondavo power sweep at 79 GHz into 100 ohm differential
* ------------------------------------------------------------------------------
* power.sp    Stepped-envelope compression, PAE and stress
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/power_chain.spice

* ------------------------------------------------------------------------------
* Drive levels
* ------------------------------------------------------------------------------
* v(env) is the open-circuit differential peak, so the available power is
* v(env)^2 / 800 W. The two small-signal levels barely move the bias and are
* held 2 ns, and -21 dBm moves it by about 2% and is held 3 ns. Every level
* above is held 5 ns, because the bias follows the rectified current of each
* stage, and the last, 6 dB above the one before, 6 ns. The 4 dB steps up to
* -9 dBm are read through three-point interpolation of the gain (design
* notes 7.15).

* Available power (dBm): -40 -25 -21 -17 -13 -9 -3
* Level end (ns):        2 4 7 12 17 22 28

.param venv0 = {sqrt(0.8*exp(0.230258509*(-40)))}
.param venv1 = {sqrt(0.8*exp(0.230258509*(-25)))}
.param venv2 = {sqrt(0.8*exp(0.230258509*(-21)))}
.param venv3 = {sqrt(0.8*exp(0.230258509*(-17)))}
.param venv4 = {sqrt(0.8*exp(0.230258509*(-13)))}
.param venv5 = {sqrt(0.8*exp(0.230258509*(-9)))}
.param venv6 = {sqrt(0.8*exp(0.230258509*(-3)))}

venv  env  0  pwl(0 0 0.05n {venv0} 2n {venv0} 2.05n {venv1} 4n {venv1}
+ 4.05n {venv2} 7n {venv2} 7.05n {venv3} 12n {venv3} 12.05n {venv4}
+ 17n {venv4} 17.05n {venv5} 22n {venv5} 22.05n {venv6} 28n {venv6})

.control
set num_threads=1
compose level_end values 2e-9 4e-9 7e-9 12e-9 17e-9 22e-9 28e-9
.include $ROOT/benches/power_measure.spice
.endc

.end
