.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

===================
Ondavo design notes
===================

Each note records a failure met while designing, its cause and its fix. Every
figure comes from the schematic, from ``signoff sim signoff/ondavo.toml`` of the
bench that the note names (or a hand run of that bench's deck), at the typical
corner unless the note names another, and at the revision where the failure
was met. None comes from a layout or the model.

1 Amplifier chain
=================

1.1 Common-mode gain equal to differential gain
-----------------------------------------------

The first networks fed each arm through its own shunt inductor straight from
vcc, so the common mode saw the same 37 dB of gain as the differential mode,
and the CB decap was inductive there. Common-mode k fell to -1.5 near 74 GHz.
The shunt and feed inductors now return through centre-tap rsil resistors
(25, 13.9 and 2.4 ohm), which the differential mode does not see, and
common-mode k rose above 90.

1.2 CB decap inductance at twice its estimate
---------------------------------------------

With the plate inductance doubled (``ldec_scale`` of 2) common-mode k fell to
-13 at 122 GHz, because the CB base turned inductive in common mode. The
damping rsil of each plate was raised from 2.5 to 5 ohm, which gives k of 6.8
to 12 at twice the estimate.

1.3 Load pull stopped at low load resistance
--------------------------------------------

Trapezoidal integration rang at 15 + j0 ohm and ended in "timestep too
small". The load-pull and power decks use Gear integration. The load-pull
deck also failed at zero reactance, because ngspice evaluates both branches
of a conditional expression. The reactance is limited to -1 mohm there.

1.4 Power deck wrote every node
-------------------------------

``+`` continuation lines are not joined inside a control block, so the save
list was lost and the deck wrote 690 MB. Each save is now a line of its own,
and the per-level vectors are copied into a new plot before they are written.

1.5 Strap feed current density
------------------------------

The 1 um wide rsil strap feed gave jmax warnings. It is 2 um wide now, and the
centre-tap resistors are sized for about 0.8 mA/um. Warnings remain at RF
current peaks in the decap damping resistors.

1.6 The decap units fault is not caught
---------------------------------------

The PA CB decap with its plates entered in fF for pF (0.63 um squares in place
of 20 um) was planted in a copy and simulated with sparam at tt, slow and
fast. Differential k stayed at 14.8 (tt), because the strapped CB bases are a
virtual ground for the differential mode, and common-mode k rose from 220 to
682, because the 18 ohm strap feed then damps the common mode alone. No row
moves, so the fault is not planted as a [[fault]] and stays in
signoff/pending.

1.7 Driver compressed too late
------------------------------

With Nx=4 per arm at 4.14 mA into a 42 ohm load, the driver's OP1dB sat
7.0 dB above the PA's IP1dB, far past the 2 to 3 dB of staged compression.
A first resize to one Nx=2 per arm at 2.09 mA with R_B of 8.0 kohm, with
match_mid presenting about 84 ohm per side, gave a margin of 3.1 dB at tt
(see 1.11 for the final size).

1.8 Input match lost with the smaller driver
--------------------------------------------

Halving the driver halved its input capacitance, so the 35.6 pH series
inductor of match_in no longer cancelled it and S11 rose to about -3 dB.
match_in was swept again to 100 pH shunt and 110 pH series (S11 of -20.6 dB
at tt).

1.9 R_B kept with a smaller driver
----------------------------------

Keeping the 4.1 kohm base feed with Nx=2 gave 2.46 mA per arm instead of
2.07 mA, because the smaller base drop raised Vbe. R_B scales inversely with
the arm current, so the drop matches the reference's (8.0 kohm).

1.10 Power levels still settling when hot
-----------------------------------------

With 4 ns levels the supply current of the two saturated levels still moved
0.62 to 1.03% between the last two 80-period windows at 125 C. The levels are
held 5 ns.

1.11 Driver compressed first at slow process and 125 C
------------------------------------------------------

The crossing of slow process with 125 C and 2.375 V gave an OP1dB of
5.97 dBm against the 7 dBm limit, while every sign-off corner passed. With
probes at the PA bases the driver's OP1dB there was -6.7 dBm against a PA
IP1dB of -5.6 dBm, so the 3.1 dB staging margin measured at tt had turned to
-1.0 dB and the driver compressed first. The driver is one Nx=3 per arm at
3.12 mA with R_B of 5.35 kohm, and match_in is tuned again for its larger
input capacitance (90 pH shunt, 62 pH series). The margin at the crossing is
2.5 dB and OP1dB there is 7.30 dBm. The PA itself compresses at 8.5 dBm at
that corner, so a larger driver can add about 1 dB at most. The reference
base resistor of the driver lines stays at 68 kohm, because the reference
current ratio grows with Nx as R_B falls.

2 Bias and clamps
=================

2.1 Arm current 43% low
-----------------------

The arm HBTs run at high injection, where Vbe rises about 2 Vt per e-fold of
current, and the base feed with gm R_B / beta of 1 halves the slope again. The
reference emitter resistor was raised from 144 to 304 ohm. The arm current now
follows the rsil corner, -13% at slow and +12% at fast.

2.2 Rail ripple through the PMOS cascode bias
---------------------------------------------

The PMOS cascode gate was first fed through a resistor, so its capacitive
current moved the mirror diode current with the rail. It got its own leg,
which halved the rail sensitivity. A shared ground switch for the cascode
sinks moved with its gate (vcc) and was replaced by shared sources and a
series switch.

2.3 Arm sources in triode
-------------------------

With ripple at 0.54% against the 0.2% limit, the reference HBT collector
current rippled by 0.18%. The 8/2 um cascode-bias diode put the cascode gate
1.62 V under vcc, which left the arm sources 0.38 V of Vsd against a 0.55 V
overdrive, so their current followed the cascode gate. The arm sources and
cascodes are now 100/0.5 um units with both gate lines taken from one 250 uA
diode leg, the cascode gate 0.3 V under the mirror gate (first attempt, 0.49%).

2.4 Rail ripple into the reference through the feed cascodes
------------------------------------------------------------

The 400 um MOS feed cascodes had drains that follow vcc and gates on the
reference pin. Their capacitance put 0.1 to 0.17 uA at 1 MHz into the
reference, about 0.07% on every line. The feed cascodes are npn13G2 with
their bases on the pin, and the cascode-line sources have a diode of their own
(second attempt, 0.34%).

2.5 Rail ripple through the match_mid DC block
----------------------------------------------

With ideal sources on every bias line the chain still moved 0.32%, 87 degrees
from vcc. The match_mid DC block injects the driver collector's rail ripple
into the PA CE base. A 0.22 pF block (after the driver resize) and a 3.2 fF
cmim from vcc to each PA reference base, sized as the DC block times R_B over
the reference base resistor, cancel it (third attempt: 0.076% at tt, 0.174% at
slow, 0.193% at fast). The cancellation cap must be resized whenever the DC
block, R_B or the reference base resistor changes. A first 20 fF version went
stale when the DC block changed from 1 pF to 0.22 pF and read 0.298%.

2.6 Wake-up overshoot
---------------------

At first the PA current overshot its final value by 28% and settled with a
20 ns tail, so wake-up took 116 ns. The 50 uA cascode-bias leg lagged, so the
mirror gate sagged to 1.07 V. At en_cas the switched-off cascode-line sources
and the 160 um sink cascodes on the pin kicked it up 88 mV. One 250 uA diode
leg, a discharge device for the cascode-line sources while pdcas is high, their
own diode, and the removal of the sink cascodes give 44 ns.

2.7 Cascode line low when hot
-----------------------------

vcas_pa fell to 1.62 V at fast and 125 C, because the rsil and rppd split of
its stack had too little positive temperature coefficient. The stack is all
rsil now, and vcas_pa is 1.71 to 1.72 V at every corner.

2.8 Slow bias lines
-------------------

The first bias lines took 16 to 19 ns to a 1% reference step, from the gate
capacitance over the gm of the weak cascode-bias diode. With the changes of
2.3 and 2.6 and shorter NMOS mirror devices the lines take 1.7 to 3.2 ns. The
largest time constant, 6.5 ns at tt, is the driver's own CE base, fed through
its 8 kohm R_B.

2.9 Host reference with no headroom
-----------------------------------

The first host mirror used 8/2 um sg13_hv PMOS devices, whose overdrive at
100 uA is above 1 V. At the pin's 1.05 V the output sat in triode and showed
0.13 Mohm. The mirror is now 80/2 um with a cascoded diode leg and a
quarter-size cascode bias, which gives 100.0 uA and about 33 Mohm up to 1.7 V
on the pin.

3 Logic and level shifters
==========================

3.1 Double-clocked sequencer
----------------------------

The adc_bridge had a band from 0.5 to 0.7 V, so every clock edge passed through
the unknown state. Icarus counts 0 to x and x to 1 as two rising edges, and
ready came 3 clocks after en_cas instead of 6. The bridge now switches at one
threshold, vddl / 2.

3.2 Sequencer model file not found
----------------------------------

d_cosim with ``sim_args=["./sequencer"]`` reported that it could not open its
input file and gave the logic no ports. The .vvp file is named in full.

3.3 Ready at the row limit
--------------------------

A registered copy of en ahead of en_bias put ready 99.93 ns after a host
launched en, against the 100 ns ready_time row. en_bias is registered straight
from en, and ready now rises 89.93 ns after en.

3.4 Slow level shifter
----------------------

The first cut (PMOS 0.3/0.8 um, NMOS 2 um) took 1.3 ns at the slow corner,
because its rising node was pulled up by the weak PMOS. PMOS 0.6/0.45 um,
NMOS 4 um and larger input inverters give 0.80 ns.

3.5 Detector leakage
--------------------

A 2 um long vddl-absent detector stack drew 69 nA at ff, 125 C and vddl of
1.08 V. At 5 um long it draws 26 nA.

3.6 Netlist without its symbol
------------------------------

With PDK unset, the kit's xschemrc stopped before the project's folder was
added to the library path, and inductor.sym was reported missing. The
Makefile exports PDK=ihp-sg13g2.

4 CB base network, ripple and compression (second pass)
=======================================================

Every figure in this section comes from the schematic, from ``signoff sim
signoff/ondavo.toml`` of the bench named, at the revision of this section
unless a step of the design is named.

4.1 CB base network
-------------------

Each arm of pa brings its CB base (``cb_p``, ``cb_n``) and the plates' ground
return (``plate_gnd``) out as pins. The base is held capacitive through the
band by four cap_rfcmim plates of 14 by 14 um (0.29 pF, 8.7 pH from the kit's
formulas, self-resonant near 100 GHz). The strap resonance below the band is
damped by a separate branch of 5 ohm rsil in series with a 40 by 40 um
cap_rfcmim (2.4 pF), in parallel with the plates. No resistor is in series
with the base. The driver has one such plate and a 20 by 20 um damping branch
per arm. The strap between the arms and the plate returns are L elements at
the ondavo level, all scaled by ``est_scale``.

The estimates below are placed in spice/ondavo.spice, from 0.2 l (ln(2 l /
(w + t)) + 0.5) nH with l in mm.

=============================  ===========================================  ========
Estimate                       Planned geometry                             Value
=============================  ===========================================  ========
``lstrap_pa``, ``lstrap_drv``  35 um by 5 um strap between the arms         22 pH
``lvia_pa``, ``lvia_drv``      10 um by 20 um Metal5 return to a via field  0.5 pH
                               at each arm, two in parallel
=============================  ===========================================  ========

The plate return must be drawn so, because common-mode k follows it
closely. With 2 pH (4 pH doubled) on ``lvia_pa`` common-mode k fell to -85 at
120 GHz at tt, as all four PA CB devices share that inductance.

``ind_rdc=1`` in spice/inductor.spice replaces the fixed 79 GHz loss of every
matching inductor by a DC estimate of 4 ohm per nH. The table gives k from
``make decap`` (runs/decap.txt) for each corner, estimate scale and inductor
loss.

======  =====  =============  ==============  =============  ==============
Corner  Scale  k, 79 GHz R    k_cm, 79 GHz R  k, DC R        k_cm, DC R
======  =====  =============  ==============  =============  ==============
tt      0      15.3           660             -21.4          526
tt      1      16.7           291             -13.4          231
tt      2      18.1           102             -14.3          71.0
slow    0      19.0           686             -19.7          537
slow    1      19.9           352             -12.8          281
slow    2      21.1           160             -13.6          121
fast    0      13.6           656             -22.2          537
fast    1      15.0           228             -13.2          180
fast    2      16.7           36.0            -14.2          13.0
======  =====  =============  ==============  =============  ==============

The rows ``stability_doubled`` and ``stability_common_mode_doubled`` hold both
k figures at every corner with ``est_scale`` of 2. Differential k with the DC
estimate is below 1 at every corner (4.2).

4.2 Negative PA output conductance with low-loss inductors
----------------------------------------------------------

With ``ind_rdc=1`` differential k falls to -12 at 69 GHz at tt, and the first
cut of the chain gave -21.8 at 73 GHz in the same case. |Sdd22| rises to 1.19
from 62 to 77 GHz, so the PA's own output conductance is negative there and
only the 79 GHz loss of match_out hides it. It stayed with an ideal 100 pF on
each CB base, grew with a series resistor in the base (3 ohm, -22.3) and did
not move with a shunt resistor across the PA inputs or the mid nodes. A 1
kohm rppd across the PA outputs gave k of 2.0 or more in every case of 4.1,
with the arm current raised about 23% to pay for it, but OP1dB at slow
process, 125 C and 2.375 V fell to 6.92 dBm against the 7 dBm limit. The
resistor was removed, so differential k with the DC estimate stays below 1
(4.1). The fix needs a PA whose output conductance stays positive without
match_out's loss, which is not built.

4.3 Operating point at fast in the sparam bench
-----------------------------------------------

After the reference devices moved into pa, gmin and source stepping of the
operating point failed at fast and 125 C, and the transient operating point
stopped with "timestep too small" in the feed cascode of bias. The sparam deck
now sets abstol to 1e-11 and vntol to 1e-5, and the operating point converges
by dynamic gmin stepping.

4.4 Driver CB fault not caught
------------------------------

The driver's damping branches were removed in a copy
(tests/faults/driver_cb_damping.patch) and sparam was run at tt, slow and
fast with the estimates as drawn and doubled (runs/fault_driver_cb_damping.txt).
Differential k moved from 15.0 to 15.6 at fast and common-mode k from 228 to
186, never near 1, because k at the ports is set by the PA. On the first cut
of these networks the same slip gave 7.5 at fast, and driver plates a thousand
times too small raised k. No slip of the driver's base network moves a
stability row, so it is not a [[fault]].

4.5 Ripple
----------

The cancellation capacitor was sized from the measured null at fast. The
quadrature part of the 1 MHz PA current was 0.0883% without it and 0.0393%
with 3.2 fF, so the null lies at 5.7 fF (1.9 um square, 1.8 times the old
rule of DC block times R_B over the reference base resistor). The quadrature
part is now 0.001% at fast.

The in-phase part at fast is 0.180%, of which the reference HBT's collector
current carries 0.095%. The PMOS feed of the mirror diode leg (Qfeedc, its
collector swinging with the rail) moves 0.059% in phase, which shows an output
resistance near 340 kohm. With an ideal current in its place, in a copy, the
in-phase part fell to 0.092%. An sg13_hv NMOS cascode (200/0.45 um) in its
place moved it no less, and a reference gate ten times wider did not change
it, although it cut the ripple of ``ref_ground`` tenfold. The helper's base
current reverses at 125 C (-0.21 uA) and moves 51 nA in phase, the rest of the
reference's share. The source is found, but it is not yet removed, and the 0.1%
target is met only at tt (tt 0.063%, slow 0.173%, fast 0.190% with
``signoff sim signoff/ondavo.toml ripple``).

The sweep from 10 kHz to 10 MHz (``make ripple-sweep``,
runs/ripple_sweep.txt) shows the figure flat up to 3 MHz (tt 0.063%, fast
0.190%) and 0.060% at tt and 0.184% at fast at 10 MHz, where the quadrature
part grows to 0.031% and 0.013%. The sweep started with the PA output
resistor of 4.2, and its last two points at fast ran without it. That
resistor carries no ripple current, because both collectors sit at the same
DC level.

4.6 Current density
-------------------

Note 1.5 is wrong. The kit's rsil and rppd cards carry no electromigration
rating, and their jmax warnings appear only in the gmin steps of the operating
point, not at RF peaks. The kit's rsil PCell rates 0.11 mA a contact and 2 mA
per um of width (rsilG2 ikspec and ipspec). The power bench prints the RMS
current of one plate, of the damping branch and of the vcas feed at its top
level (-3 dBm available, past compression). The power run of 4.7 at slow
process and 125 C gave the currents below.

=======================  ==========  ======  ===========  ============
Branch                   rsil        RMS     Contacts     Rating
=======================  ==========  ======  ===========  ============
PA damping, each arm     10 by 5.9   0.74    29           3.2 mA
Driver damping           5 by 2.3    0.59    14           1.5 mA
PA vcas feed (Rcas)      4 by 9.2    0.59    11           1.2 mA
PA plate (cap_rfcmim)                5.21
Driver plate                         2.37
=======================  ==========  ======  ===========  ============

The damping resistors were 2.5 um wide (7 contacts, 0.77 mA) and the PA feed
2 um (6 contacts, 0.66 mA). All three were widened at the same resistance.

4.7 OP1dB at slow process and 125 C
-----------------------------------

The reference emitter resistor was raised from 300 to 320 ohm, which raises
the PA current about 5% (quiescent power 105.9 to 110.4 mW at tt). OP1dB at
slow process, 125 C and 2.375 V is 7.31 dBm, with a peak PAE of 12.3%, a
largest collector-base voltage of 1.26 V and 22.0 dB of gain at the lowest
level (``signoff sim`` of power with a copy of the configuration whose time
limit is 60 minutes, see 4.8). The 8 dBm aim is not met. The PA current when
hot, the PA size and the driver staging were not swept, and the power rows
were not run again at tt, slow and fast.

4.8 Power bench time on a shared machine
----------------------------------------

Two power runs at slow process and 125 C did not finish within the bench's
25 minutes while six other ngspice runs shared the 8 cores. The first 5 ns of
the deck took 81.7 s with the new networks and 86.5 s with the first cut on
the same machine at the same time, so the cap_rfcmim plates do not slow the
bench. The design runs of this section used a copy of the configuration with
60 minutes.
