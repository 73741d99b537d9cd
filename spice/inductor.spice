* ------------------------------------------------------------------------------
* inductor.spice    Lumped matching inductor, Q of 15 at 79 GHz
* ------------------------------------------------------------------------------

.subckt inductor a b l=100p
lcoil a mid {l}
rcoil mid b {2*3.14159265358979*79e9*l/15}
.ends inductor
