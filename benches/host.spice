* ------------------------------------------------------------------------------
* host.spice    Bench host: reference, RF source, load, logic drive
* ------------------------------------------------------------------------------
* The host side of every bench. Ideal sources stand only here, outside the
* macro. Supplies are the deck's own: vcc from {vdd} through 0.1 ohm.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Reference current source
* ------------------------------------------------------------------------------
* High-swing cascoded sg13_hv PMOS mirror, kept on in power-down. The cascode
* gate comes from a quarter-size diode, so the pin may rise to vcc less two
* overdrives before the current drops. When the macro opens its
* reference gate the pin rises towards vcc and the mirror leaves saturation, so
* the current collapses instead of driving the pin into drain breakdown.
* The host's line to the pin carries 1 pF. In power-down it charges to the pin's
* resting voltage near vcc and is dumped into the mirror at wake-up.

.param iref_cline=1p

.subckt host_iref iref vcc gnd iset=100u
xmp_diode   mid_d gate  vcc   vcc  sg13_hv_pmos w=80u l=2u ng=8
xmp_dcas    gate  casg  mid_d vcc  sg13_hv_pmos w=80u l=2u ng=8
ibias       gate  gnd   {iset}
xmp_casd    casg  casg  vcc   vcc  sg13_hv_pmos w=20u l=2u ng=2
icas        casg  gnd   {iset}
xmp_out     mid   gate  vcc   vcc  sg13_hv_pmos w=80u l=2u ng=8
xmp_cas     iref  casg  mid   vcc  sg13_hv_pmos w=80u l=2u ng=8
cline       iref  gnd   {iref_cline}
.ends host_iref

* ------------------------------------------------------------------------------
* Differential RF source
* ------------------------------------------------------------------------------
* v(env) is the open-circuit differential peak voltage, so the available
* power is v(env)^2 / 800 into the 100 ohm differential port.

.subckt host_rfsource out_p out_n env gnd freq=79e9
bpos   src_p  gnd  v = 0.5*v(env)*sin(2*pi*freq*time)
bneg   src_n  gnd  v = -0.5*v(env)*sin(2*pi*freq*time)
rpos   src_p  out_p  50
rneg   src_n  out_n  50
.ends host_rfsource

* ------------------------------------------------------------------------------
* Differential load
* ------------------------------------------------------------------------------

.subckt host_load in_p in_n gnd
rpos   in_p  gnd  50
rneg   in_n  gnd  50
.ends host_load

* ------------------------------------------------------------------------------
* Logic drive on vddl
* ------------------------------------------------------------------------------
* Every enable and clock reaches the macro through a kit buffer, so edges and
* drive strength are those of real logic.

.subckt host_drive out in vddl gnd
xbuf  out  in  vddl  gnd  sg13g2_buf_2
.ends host_drive
