Ondavo PA stage load pull at 79 GHz
* ------------------------------------------------------------------------------
* loadpull.sp    PA stage power sweep into one load
* ------------------------------------------------------------------------------
* Ideal bias, feed and tuner elements are used in this bench only. The load
* rload + j xload (ohm, each side) is set at the collector pins, so it holds
* the device output capacitance. tcl/loadpull.tcl sets the pair for each point
* of the grid.

.param freq    = 79e9
.param omega   = {6.283185307*freq}
.param rload   = 25
.param xload   = 35
.param rsource = 4.3
.param xsource = 11.8
.param rbase   = 890

* Trapezoidal integration rings at low resistive loads until the step collapses
.options method=gear

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* An Nx=1 reference at 1 mA with 16 times the arm base resistor sets 16 mA per
* arm, as the mirror of the macro does.

vsupply  vcc   0  {vdd}
iref     0     cref  1m
xqref    cref  bref  0  0  npn13G2 Nx=1
rref     vb    bref  {16*rbase}
ebuffer  vb    0  cref  0  1
vcas     vcas  0  1.7
voff     off   0  0

* All four CB bases on one node, reference collectors on vb, helper
* collectors on vcas, emitter bus as in the macro
xpa  in_p in_n out_p out_n cb cb cb cb 0 0 emitter_p emitter_n vb vb vb vb vcas vcas off off vcc 0  pa
lemit_p  emitter_p  emitter  3.35p
lemit_n  emitter_n  emitter  3.35p
lvia     emitter    0        0.95p

* ------------------------------------------------------------------------------
* Collector feed and load
* ------------------------------------------------------------------------------
* ctune blocks DC, and is 1 nF where the load is inductive.

lfeed_p   vcc    out_p   10n
lfeed_n   vcc    out_n   10n
ltune_p   out_p   mid_p  {max(xload, 0)/omega + 1e-15}
ltune_n   out_n   mid_n  {max(xload, 0)/omega + 1e-15}
ctune_p   mid_p   rl_p   {xload < 0 ? -1/(omega*min(xload, -1e-3)) : 1e-9}
ctune_n   mid_n   rl_n   {xload < 0 ? -1/(omega*min(xload, -1e-3)) : 1e-9}
rload_p   rl_p    0      {rload}
rload_n   rl_n    0      {rload}

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* Source impedance near the conjugate of the PA input (4.3 - j11.8 ohm per
* side). v(env) is the open-circuit peak voltage of each side, so the available
* power of the pair is v(env)^2 / (4 rsource).

bsource_p  src_p  0  v = v(env)*sin(omega*time)
bsource_n  src_n  0  v = -v(env)*sin(omega*time)
rsource_p  src_p  sl_p  {rsource}
rsource_n  src_n  sl_n  {rsource}
lsource_p  sl_p   sc_p  {xsource/omega}
lsource_n  sl_n   sc_n  {xsource/omega}
csource_p  sc_p   in_p  10p
csource_n  sc_n   in_n  10p

* Levels from -16 to +6 dBm available, 2 dB apart, 3 ns each after 2 ns idle
.param a0  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-16)))}
.param a1  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-14)))}
.param a2  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-12)))}
.param a3  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-10)))}
.param a4  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-8)))}
.param a5  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-6)))}
.param a6  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-4)))}
.param a7  = {sqrt(4*rsource*1e-3*exp(0.230258509*(-2)))}
.param a8  = {sqrt(4*rsource*1e-3*exp(0.230258509*(0)))}
.param a9  = {sqrt(4*rsource*1e-3*exp(0.230258509*(2)))}
.param a10 = {sqrt(4*rsource*1e-3*exp(0.230258509*(4)))}
.param a11 = {sqrt(4*rsource*1e-3*exp(0.230258509*(6)))}

venv  env  0  pwl(0 0 2n 0 2.05n {a0} 5n {a0} 5.05n {a1} 8n {a1}
+ 8.05n {a2} 11n {a2} 11.05n {a3} 14n {a3} 14.05n {a4} 17n {a4}
+ 17.05n {a5} 20n {a5} 20.05n {a6} 23n {a6} 23.05n {a7} 26n {a7}
+ 26.05n {a8} 29n {a8} 29.05n {a9} 32n {a9} 32.05n {a10} 35n {a10}
+ 35.05n {a11} 38n {a11})

.control
set num_threads=1
save v(rl_p) v(rl_n) i(vsupply) v(out_p) v(out_n) v(cb) v(in_p) v(in_n) v(xpa.mid_p) v(xpa.mid_n)
tran 0.3p 38n 0 0.3p

let period = 1/79e9
let vout   = v(rl_p) - v(rl_n)
let vcos   = vout*cos(2*pi*79e9*time)
let vsin   = vout*sin(2*pi*79e9*time)
let vcb_p  = v(out_p) - v(cb)
let vcb_n  = v(out_n) - v(cb)
let vce_p  = v(xpa.mid_p) - v(in_p)
let vce_n  = v(xpa.mid_n) - v(in_n)
let rload  = @rload_p[resistance]

let level = 0
while level < 12
  let tstop  = 2n + (level + 1)*3n
  let tstart = tstop - 80*period
  meas tran acos integ vcos from=$&tstart to=$&tstop
  meas tran asin integ vsin from=$&tstart to=$&tstop
  meas tran isupply avg i(vsupply) from=$&tstart to=$&tstop
  meas tran vcbp max vcb_p from=$&tstart to=$&tstop
  meas tran vcbn max vcb_n from=$&tstart to=$&tstop
  meas tran vcep max vce_p from=$&tstart to=$&tstop
  meas tran vcen max vce_n from=$&tstart to=$&tstop
  let amplitude = 2*sqrt(acos^2 + asin^2)/(tstop - tstart)
  let pin  = -16 + 2*level
  let pout = 10*log10(1e3*amplitude^2/(4*rload))
  let pdc  = -1e3*isupply*@vsupply[dc]
  let vcb  = max(max(vcbp, vcbn), max(vcep, vcen))
  echo lp_row $&pin $&pout $&pdc $&vcb
  let level = level + 1
end
.endc

.end
