* ------------------------------------------------------------------------------
* inductor.spice    Lumped matching inductor, Q of 15 at 79 GHz
* ------------------------------------------------------------------------------

* ind_rdc=1 swaps the 79 GHz loss for a DC estimate of the spiral, 4 ohm per
* nH. A one-turn TopMetal2 loop 5 um wide (11 mohm per square) has 3 to 4.3
* ohm per nH from 100 to 350 pH, so the fixed Q overstates loss below the band.
.param ind_rdc=0

.subckt inductor a b l=100p
lcoil a mid {l}
rcoil mid b {(1 - ind_rdc)*2*3.14159265358979*79e9*l/15 + ind_rdc*4e9*l}
.ends inductor
