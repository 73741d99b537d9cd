Ondavo power sweep of 1 dB levels across compression
* ------------------------------------------------------------------------------
* power_fine.sp    Fine power sweep with long holds, outside CI
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/power_chain.spice

* ------------------------------------------------------------------------------
* Drive levels
* ------------------------------------------------------------------------------
* A 2 ns small-signal level at -40 dBm, then eleven levels 1 dB apart from
* fine_start, each held fine_hold, long enough for the bias loops and the
* self-heating to settle. make op1db-fine sets fine_start about 5 dB below
* the input 1 dB point of each corner.

.param fine_start = -24
.param fine_hold  = 15n
.csparam fine_hold = {fine_hold}

.param venv0 = {sqrt(0.8*exp(0.230258509*(-40)))}
.param venv1 = {sqrt(0.8*exp(0.230258509*(fine_start+0)))}
.param venv2 = {sqrt(0.8*exp(0.230258509*(fine_start+1)))}
.param venv3 = {sqrt(0.8*exp(0.230258509*(fine_start+2)))}
.param venv4 = {sqrt(0.8*exp(0.230258509*(fine_start+3)))}
.param venv5 = {sqrt(0.8*exp(0.230258509*(fine_start+4)))}
.param venv6 = {sqrt(0.8*exp(0.230258509*(fine_start+5)))}
.param venv7 = {sqrt(0.8*exp(0.230258509*(fine_start+6)))}
.param venv8 = {sqrt(0.8*exp(0.230258509*(fine_start+7)))}
.param venv9 = {sqrt(0.8*exp(0.230258509*(fine_start+8)))}
.param venv10 = {sqrt(0.8*exp(0.230258509*(fine_start+9)))}
.param venv11 = {sqrt(0.8*exp(0.230258509*(fine_start+10)))}

venv  env  0  pwl(0 0 0.05n {venv0} 2n {venv0}
+ {2.05n+0*fine_hold} {venv1} {2n+1*fine_hold} {venv1}
+ {2.05n+1*fine_hold} {venv2} {2n+2*fine_hold} {venv2}
+ {2.05n+2*fine_hold} {venv3} {2n+3*fine_hold} {venv3}
+ {2.05n+3*fine_hold} {venv4} {2n+4*fine_hold} {venv4}
+ {2.05n+4*fine_hold} {venv5} {2n+5*fine_hold} {venv5}
+ {2.05n+5*fine_hold} {venv6} {2n+6*fine_hold} {venv6}
+ {2.05n+6*fine_hold} {venv7} {2n+7*fine_hold} {venv7}
+ {2.05n+7*fine_hold} {venv8} {2n+8*fine_hold} {venv8}
+ {2.05n+8*fine_hold} {venv9} {2n+9*fine_hold} {venv9}
+ {2.05n+9*fine_hold} {venv10} {2n+10*fine_hold} {venv10}
+ {2.05n+10*fine_hold} {venv11} {2n+11*fine_hold} {venv11})

.control
set num_threads=1
let level_end = 2e-9 + fine_hold*vector(12)
.include $ROOT/benches/power_measure.spice
.endc

.end
