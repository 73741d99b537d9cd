.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

===================
Ondavo design notes
===================

Each note records a failure met while designing, its cause and its fix. Every
figure comes from ``signoff sim`` of the bench that the note names (or a hand
run of that bench's deck), at the typical corner unless the note names
another, and at the revision where the failure was met. Sections 1 to 5 use
the schematic netlists. Section 6 says for each figure whether it comes from
the extracted pa or its schematic, and section 7 uses the extracted pa inside
the macro, with every other block as a schematic, as section 9 does. Section
8 gives figures of the real-number model, marked as such.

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

Note that the ripple figures rest on the kit's one-pole thermal model (5.4 ns,
no coupling between devices), so the self-heating of the arms follows a 1 MHz
ripple in full and the reference devices see none of the arms' heat.

2.6 Wake-up overshoot
---------------------

At first the PA current overshot its final value by 28% and settled with a
20 ns tail, so wake-up took 116 ns. The 50 uA cascode-bias leg lagged, so the
mirror gate sagged to 1.07 V. At en_cas the switched-off cascode-line sources
and the 160 um sink cascodes on the pin kicked it up 88 mV. One 250 uA diode
leg, a discharge device for the cascode-line sources while pdcas is high, their
own diode, and the removal of the sink cascodes give 44 ns.

Note that the settling after en_cas rests on the kit's thermal model, which
gives each npn13G2 one thermal pole (1747 K/W and 3.09 pJ/K for Nx=8, 5.4 ns)
and no coupling between devices. Self-heating raises the PA current by about
8% at tt and 11% at fast, and its tail is -3.6% at 10 ns and -0.6% at 20 ns
after en_cas. A slower thermal path in the silicon that carried more than a
sixth of that rise would break the 2% figure at the ready edge, which no
simulation here can show.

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
cut of the chain gave -21.8 at 73 GHz in the same case. ``|Sdd22|`` rises to 1.19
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
``signoff sim signoff/ondavo.toml ripple``). Section 10 gives the figures of
the present bias with both trim cases.

The sweep from 10 kHz to 10 MHz (``make ripple-sweep``,
runs/ripple_sweep.txt) is made with the extracted pa, the cascode lines, the
helper line and the widened mirror of section 10 and the driver and soft
start of 7.17, at tt, slow and fast, and each point runs both trim cases;
the figure is the worse. With the trim units of section 5.12 it is flat up
to 1 MHz: 0.046 to 0.063% at tt, 0.176 to 0.177% at slow and 0.166 to
0.169% at fast. At 3 MHz it is 0.140%, 0.207% and 0.190%, and at 10 MHz
0.46%, 0.50% and 0.37%, above the 0.2% that the 1 MHz row holds. The earlier sweeps (on the schematic pa, then on the
extracted pa with the rsil lines) rose the same way at 10 MHz; on a hand-run
.ac deck at tt the former bias gave 0.45% there as well, and holding vcas_pa
quiet still left 0.43%. Only 1 MHz is a limit, the cause at 10 MHz is not
found, and it is listed in signoff/pending.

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

5 Arm trim and sense pins
=========================

The cell ``trim`` takes a signed 5-bit code for each stage from the
sequencer and sinks a binary-weighted current from one arm line of that stage.
The drop of that current across the line's Rfilt and beta helper lowers the
arm's base voltage, so the arm's current falls by the code's share. Sign 0
trims the p arm, sign 1 the n arm. Each arm's collector current is shown at a
sense pin as the drop across its own feed resistor in match_mid or match_out.
A tester reads the pins with no RF, and the code is found once at 27 C and
held by the sequencer. Every figure in this section comes from the schematic
at tt.

5.1 Trim cell
-------------

The ports of ``trim`` are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - trim_drv0 to trim_drv4, trim_pa0 to trim_pa4
     - in, 1.2 V
     - Code magnitude in bits 0 to 3, sign in bit 4
   * - vb_drv_p, vb_drv_n, vb_pa_p, vb_pa_n
     - inout
     - Filtered arm lines from bias, sunk by the legs
   * - mirror_gate
     - in
     - PMOS mirror gate of the reference, pulled to vcc in power-down
   * - vcc, vddl, gnd
     - supply
     - 2.5 V rail, 1.2 V logic supply of the sign inverters, ground

An sg13_hv PMOS on mirror_gate (44/0.5 um) draws 110 uA from the reference
through a cascode of the same size into an sg13_lv NMOS diode (36/1 um) over
a 2.5 kohm rsil resistor. The cascode gate sits on a weak PMOS diode (1.5/1.3
um) that a 10 uA copy of the reference pulls 1.6 V under vcc, so Msrc keeps
0.5 to 0.9 V of Vds at every corner (section 10).
Every leg is an sg13_lv NMOS on that gate (18 um wide a unit for the
driver and 6 um for the PA, 1 um long) over an rhigh resistor in series with
an rppd resistor, with the bit switch and the sign switch below them (4 um a
unit, 0.13 um long). Each stage has its own legs for either arm, four a
side, weighted 1, 2, 4 and 8 in width. The unit resistors are 1 um wide:
5.5 um of rhigh and 30 um of rppd for the driver (15.5 kohm, about half of it
rhigh) and 8.2 um of rhigh and 16.4 um of rppd for the PA (15.6 kohm, 0.72 of
it rhigh), sections 5.12 and 5.13. One inverter on vddl gives the sign's
complement to the p legs.

The leg current follows the ratio of the diode's rsil to the leg's resistors.
From the kit's coefficients that ratio is 0.74 of its 27 C value at -40 C and
1.43 at 125 C for the driver, and 0.71 and 1.52 for the PA. The driver's legs
run at 0.4 of the diode's current density and the PA's near it, so a leg's
Vgs takes little of that rise, and a driver leg on a tt part carries 0.76 of
its 27 C current at -40 C and 1.38 at 125 C (operating points of the
mismatch bench's deck by hand, extracted pa, other blocks schematic). The
trim of an
arm per unit of line drop falls with temperature much faster than its area
mismatch does (section 5.5), and this law makes up most of the difference.
What is left is given in datasheet section 7. rhigh alone (0.68 and 1.64)
made up too much of it on ss (section 5.12). In power-down mirror_gate
sits at vcc, no current reaches the diode, and the legs draw nothing whatever
the pins hold. No leg sees more than the arm line voltage, about 1.0 V when
cold.

5.2 Step and range
------------------

The reading change of each code on a nominal part is written to
runs/trim_curve.txt by ``make trim-curve``, which runs ``tclsh tcl/mismatch.tcl
curve`` in the folder of ``signoff sim signoff/ondavo.toml mismatch --corner tt
--samples 0`` for every code of both stages at -40, 27 and 125 C and writes
the table with tcl/trim_curve.tcl (extracted pa, other blocks schematic). The
same target writes runs/trim_curve_slow.txt and runs/trim_curve_fast.txt on
the ss and ff processes at 2.5 V (section 5.9). A
few codes of that run are given below, in percent of the stage's mean arm
current, as the change of the sense pin imbalance. Negative codes give the
same figures with the sign turned.

.. list-table::
   :header-rows: 1

   * - Stage
     - Code
     - -40 C (%)
     - 27 C (%)
     - 125 C (%)
   * - Driver
     - 1
     - 2.89
     - 2.59
     - 2.26
   * - Driver
     - 4
     - 12.10
     - 10.76
     - 9.34
   * - Driver
     - 15
     - 49.17
     - 43.87
     - 38.29
   * - PA
     - 1
     - 3.21
     - 2.60
     - 2.21
   * - PA
     - 4
     - 11.79
     - 10.18
     - 8.96
   * - PA
     - 15
     - 42.29
     - 38.40
     - 35.20

At 27 C the driver's steps lie between 2.59 and 3.23%, and its range is 43.9%
(2.92% a code on average). The PA's steps lie between 2.38 and 2.76%, and its
range is 38.4% (2.56% a code). Part of each line's source resistance is the
beta helper's emitter resistance, which falls as the legs draw more from it,
so the steps shrink as the code grows. The driver's helper carried only its
arm's base current before (the first step on ff was 1.54 times the average).
It now carries 100 uA of its own (sections 5.12 and 5.13), and the arm's
current, which falls faster than the line drop, now outweighs it, so the
driver's steps grow with the code, on ff from 3.62% at code 1 to 4.39% at
code 12. The steps follow process (section 5.9), so the search halves on the
sign of the reading and uses no curve.

5.3 Sense pins
--------------

Each arm is fed from vcc through its own rsil feed resistor, 13.9 ohm in
match_mid and 4.8 ohm in match_out (27.8 ohm in match_mid with the one-pair
driver of the time of this change). The pair replaced the former centre-tap
resistor, so the DC drop at the collector and the common-mode damping were
unchanged. A 1 pF cap_cmim across the two feed nodes closes the
shunt inductors' RF current, so it stays out of the feed resistors. Each feed
node reaches its pin through a 1 kohm rppd resistor. The drop of an arm is the
vcc pin less its sense pin, and a 10 Mohm meter reads both pins of a stage
0.25 mV low, which cancels in the imbalance. The readings of a nominal part
are given below (curve run of section 5.2).

.. list-table::
   :header-rows: 1

   * - Pin
     - Arm current at 27 C, drop over the nominal resistor (mA)
     - Drop at -40 C (mV)
     - Drop at 27 C (mV)
     - Drop at 125 C (mV)
   * - sense_drv_p
     - 6.05
     - 57.6
     - 84.1
     - 122.4
   * - sense_drv_n
     - 6.05
     - 57.6
     - 84.1
     - 122.4
   * - sense_pa_p
     - 17.81
     - 60.0
     - 85.5
     - 122.6
   * - sense_pa_n
     - 17.81
     - 60.0
     - 85.5
     - 122.6

The cost of the feed resistors and the sense taps at tt is given below. Each
figure comes from ``signoff sim signoff/ondavo.toml BENCH --corner tt``, before
the change (revision 738175d), after it at code 0, and after it with every trim
pin tied to vddl (code -15 on both stages) in a copy of the benches. At code 0
the taps cost 0.37 dB of gain at 79 GHz and 0.3 dB of input match, while the
least gain in the band rises by 0.07 dB, because the 1 pF across the feeds
adds a little capacitance in series with each shunt inductor. The DC drop at
each collector is that of the former centre tap, so the swing is unchanged.
The power bench did not finish within its 25 minutes on the shared machine,
before or after the change, so OP1dB was not measured. It is estimated to move
by 0.1 dB or less, because the 1 pF across the PA feeds changes each shunt
inductor's 38.5 ohm by 1 ohm at 79 GHz. Ripple moves by 0.0007%, and the trim's reference branch adds
0.27 mW. In power-down at 125 C the trim adds 0.009 uA at code 0 and 0.027 uA
at full code, against its budget of 1 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Code 0
     - Code -15 on both stages
   * - sparam gain_min_db (dB)
     - 32.04
     - 32.11
     - 31.36
   * - sparam gain_79_db (dB)
     - 33.05
     - 32.68
     - 31.83
   * - sparam s11_max_db (dB)
     - -19.95
     - -19.68
     - -17.89
   * - sparam k_min
     - 14.79
     - 21.20
     - 23.42
   * - sparam k_cm_min
     - 220.4
     - 219.9
     - 233.0
   * - ripple ic_shift_pct (%)
     - 0.0763
     - 0.0770
     - 0.0833
   * - quiescent power_mw (mW)
     - 104.67
     - 104.94
     - 95.67
   * - powerdown current_ua at 125 C (uA)
     - 0.236
     - 0.245
     - 0.263
   * - wakeup settle_ns (ns)
     - not run
     - 43.04
     - 44.09

5.4 Trim search
---------------

``tcl/mismatch.tcl`` is the command bench of the arm_balance and
arm_balance_at_trim rows. It writes one deck around $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and drives ngspice in pipe mode, so the whole search runs in
one session and keeps the sample's mismatch draw through every alterparam and
reset. Each run is the operating point of the woken macro without RF (rail,
en_bias and en_cas held high). A sample takes seven such runs at tt and slow
and fast alike, about 10 to 25 s, in the steps below.

1. Each stage starts with the bracket -16 to 16. Its middle code, rounded
   down, is loaded, and the pins are read at 27 C with vcc at 2.5 V and vddl
   at 1.2 V on the corner's process. Only the vcc pin and the four sense pins
   are read. The end of the bracket with the reading's sign moves to the
   code (``trim::probe``, ``trim::narrow``). Both stages are halved in the
   same runs, and the first run is code zero.
2. After five runs each bracket holds two neighbouring codes, and the one read
   nearer zero is kept (``trim::choose``).
3. The codes are loaded once more at the test condition, where
   trim_imbalance_pct is the worst true imbalance of the two stages.
4. The codes are held at -40, 27 and 125 C at tt, and at the corner's own
   temperature and supplies at slow and fast, and the true imbalance of each
   stage is taken from the feed inductor currents.
5. arm_imbalance_pct is the worst stage and hold. untrimmed_pct is the worst
   stage at code 0 at the test condition, and code_drv and code_pa are the
   signed codes.

An operating point that stops is tried again with the next gmin of 10 pS,
1 nS and 1 pS (op_retries counts them), because some ff samples stop at 27 C
and 2.5 V with one gmin and converge with another (section 5.9).

The procedures are in ``tcl/trim.tcl`` and their known answers in
``tests/test_trim.tcl``. With ``curve`` as its argument the bench measures the
curve and the sense drops of section 5.2 and 5.3 instead, at 2.5 V on the
process of its corner. ``make trim-curve`` runs it from the project root with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set to the files and folder
of a ``--samples 0`` run of each of tt, slow and fast, and SPICE_USERINIT_DIR
set to that run's spice folder.

The 20 samples of tt, the 500 at slow and the 100 at fast in the
clean-clone CI run of 3c5ddc0 are given below (schematic blocks with the
extracted pa; samples 1 to 20 of each corner, and beyond them the samples
with a code of 13 or more and the worst). Every sample holds the 3% limit,
and the worst is 1.64% at tt (sample 13, the driver at code 4, at -40 C),
1.52% in the first 20 at slow (sample 9), 2.17% in the 500 at slow (sample
284, the driver at code 7, 0.82% at the test condition), 1.96% in the first
20 at fast (sample 7, the driver at code -1, 1.77% at the test condition)
and 2.10% in the 100 at fast (sample 85, the PA at code -1, 1.79% at the
test condition). The worst at the test condition is 2.09% (fast sample 12).
Fast samples 53 and 82, which missed before section 5.13, keep 1.06% and
1.28%.

Until commit 3013493 each run was a no-RF
wake-up of 250 ns averaged from 200 to 250 ns, and at -40 C that reading had
not settled. In sample 2 it gave 1.29% for the driver against 1.04% at the
operating point, while the readings at 27 and 125 C agreed within 0.01%
(``signoff sim signoff/ondavo.toml mismatch --samples 2`` against the CI run
of e0b3ebb).

.. include:: mismatch_samples.rst

5.5 Constant leg current lost the trim over temperature
-------------------------------------------------------

A first leg drew a current mirrored from the reference, so its line drop did
not move with temperature. With 10 uA sunk from vb_pa_p, the PA arm fell by
2.77% at -40 C, 1.65% at 27 C and 0.94% at 125 C, while the untrimmed
imbalance of the same sample moved only from 11.5% to 9.2%. A code found at
27 C would leave 5.8% at -40 C and 3.3% at 125 C. The leg current now follows
the rsil over rhigh ratio (section 5.1). Legs in strong inversion still gave
0.78 of the 27 C trim at 125 C against the 0.85 to 0.89 needed, because their
Vgs rose with their current. Legs three times wider gave 0.81 to 0.84 at
full code, and the cell with its switches at the foot (section 5.6) gives 0.89
for the driver and 0.91 for the PA.

5.6 Sign switch near threshold
------------------------------

The first cell summed the legs into one node and steered it to either line
through an NMOS switch whose gate had only the 1.2 V of vddl against a line
near 0.9 V, so the switch ran near its threshold. The bit and sign switches
now sit at the foot of every leg, where their gates see the full 1.2 V, and
each side of a stage has its own legs. The driver's steps still shrink as
before (code 15 gives 0.63 of fifteen times code 1, against 0.62 with the
summed legs), so that comes from the line itself (section 5.2), and the search
then took a known curve instead of one step (replaced in section 5.9).

5.7 Unit leg off its weight
---------------------------

In the first run of 20 samples, with the summed legs of section 5.6, sample
18 derived code 1 for the driver from a reading of 2.41%, and the confirming
reading was -1.01%, so that code had moved the reading by 3.42% against the
known 2%. The confirm step moved back to code 0 and left 3.01% at -40 C. The
confirm step then scaled the known curve by the change the code really made
before it decided, until the search by halving of section 5.9.

5.8 Bench start
---------------

After a reset the transient's operating point at -40 C failed with "timestep
too small", because the HBTs' self-heating stalls at zero current when cold.
Each run now starts with uic from the zero rail, which is where the rail ramp
starts anyway. The bench first matched "failed" in ngspice's output as an
error and stopped on "Dynamic gmin stepping failed", which ngspice only notes.
It now matches errors, aborted runs, a too small time step and failed
measures. Closing the pipe before ngspice had written its last line killed it
by SIGPIPE, so the bench reads the session to its end first.

5.9 Known curve missed the balance at slow and fast
---------------------------------------------------

The arm_balance row first ran at tt alone, so the trim was only ever found on
a tt part. With the row at slow and fast, and each sample trimmed at 27 C and
2.5 V on the corner's own process, passives and HBT before the code was held
at the corner, the search of the tt curve and one confirming step left 6 of 20
samples above 3% at slow (worst 5.05%, sample 20, PA) and 7 of 18 at fast
(worst 8.47%, sample 5, PA). Two fast samples did not converge at all
(``signoff sim signoff/ondavo.toml mismatch --corner slow`` and ``--corner
fast`` with 20 samples, before the change, extracted pa, other blocks
schematic).

The cause is the step, which follows process more than the untrimmed imbalance
does. At 27 C and 2.5 V, with the PA's unit of 26 kohm of that time, code 1
moved the PA reading 0.98% on an ss part, 1.51% on tt and 2.50% on ff, and
code 15 moved it 15.05%, 21.84% and 32.38% (``make
trim-curve``, extracted pa, other blocks schematic). A code read from the tt
curve is a third too small on ss and half too large on ff, and one step of
correction cannot reach the right code. Fast sample 5 read 19.81% at code zero
and took code 13 from the curve where code 9 balances it. Part of the spread
is the leg current, which follows rsil over rhigh, a ratio of the kit's corner
sheet resistances of 1.15 of its tt value at bcs and 0.91 at wcs. A leg that
tracks process was not built, because the same ratio sets the trim's
temperature balance (section 5.5, weighed again in section 5.10).

The search now halves on the sign of the reading (section 5.4), which needs no
curve and reaches the balancing code of every part within the range. The 27 C
residual of such a part is at most half of its own step. In the clean-clone CI run of 9a65d2b
(extracted pa, other blocks schematic) the worst held imbalance is 1.57% at tt
and at slow and 2.38% at fast, and 2.05% at the test condition (fast sample
18, the driver at code 0 with its 4.25% first step). The range was
still shortest on ss, where the widest of the 20 samples needed the PA's code
15 (section 5.10).

The first ff operating point at 27 C and 2.5 V stopped with "timestep too
small" on samples 12 and 20 with a gmin of 10 pS, and on samples 7 and 19
with 100 pS, while each converged with any other gmin (1 pS to 1 nS) and the
sense pins agreed within 10 uV. The bench now tries the next gmin of a fixed
list when a point stops.

5.10 PA range short on ss parts
-------------------------------

With the PA's unit of 26 kohm, code 15 moved an ss part's PA reading 15.05%
at 27 C and 2.5 V. Samples 64, 74 and 78 at slow read 16.92%, -16.88% and
-18.57% at code zero, took code 15 and kept 5.84%, 3.60% and 6.45% at the slow
corner and 4.28%, 1.96% and 4.47% at the test condition (tclsh
tcl/mismatch.tcl by hand on each sample's draw, extracted pa, other blocks
schematic). Samples 1 to 60 held, worst 1.57% (``signoff sim
signoff/ondavo.toml mismatch --corner slow --samples 60``), so the 20 samples
of arm_balance never reached such a part. The rows arm_balance_slow_wide and
arm_balance_at_trim_slow_wide then ran samples 1 to 80 at slow (500 since
section 5.12).

The zero-code PA reading at 27 C and 2.5 V has a sigma of 7.2% on ss
(samples 61 to 600), 8.3% on tt and 10.1% on ff (samples 1 to 240), from one
operating point a sample by hand (extracted pa, other blocks schematic). The old range covered 2.1 sigma on ss, 2.6
on tt and 3.2 on ff.

The line drop of a code does not follow process: code 15 drops the PA line
17.4 mV on ss, 17.8 mV on tt and 18.4 mV on ff. The arm's current per
millivolt of line does. It is set by VT, the arm's Ib R_B drop and its
emitter drop, and the Ib R_B term follows beta, which is 611 on tt, 344 on wcs
and 1142 on bcs HBT (an Nx=1 npn13G2 at 1 mA and 1.2 V, 27 C, by hand).
Swapping one kit library at a time into the nominal tt curve run (by hand,
extracted pa, other blocks schematic, 26 kohm unit) gives the PA's code 15
below.

.. list-table::
   :header-rows: 1

   * - Library swapped
     - wcs or ss (%)
     - bcs or ff (%)
   * - none (tt)
     - 21.84
     - 21.84
   * - HBT
     - 17.57
     - 26.80
   * - Passives
     - 18.78
     - 26.14
   * - MOS
     - 21.61
     - 22.13
   * - All (slow, fast)
     - 15.05
     - 32.38

The passives act mostly through rsil, which moves the arm current. Section
5.5 needs a leg current near 0.67 of its 27 C value at -40 C and 1.6 at
125 C, which rsil over rhigh gives (0.68 and 1.64). Keeping the codes per
sigma of tt on every process needs about 1.3 of the leg current on ss and
0.73 on ff.

Three designs were weighed.

1. A leg current that follows beta, from the base current of a replica
   npn13G2 at 250 uA (0.32 uA on tt), taken by an NMOS follower from its
   collector and mirrored into the unit current. Not built: the follower
   runs on the base current alone, about 10 uS, so the replica's base pole
   lies near 40 MHz and the collector loop needs about 60 pF for its phase
   margin, and a bias current on the follower swamps the base current. Its
   own law, 0.53 at -40 C and 1.71 at 125 C, would also need a flatter
   resistor pair.
2. A resistor pair that follows process. rhigh over rppd gives 1.14 on ss
   and 0.83 on ff, but 1.18 at -40 C and 0.78 at 125 C from the kit's
   coefficients, which turns the law of section 5.5 over. rsil over rppd
   gives 1.04 and 0.96 with 0.80 and 1.28. Not built. (Corrected figures:
   this list first gave the sheet corners of the upper resistor alone, 1.25
   and 0.75, and 1.14 and 0.86.)
3. A wider PA range, built. The PA's leg resistors are 13.6 um of rhigh in
   place of 19 um, a unit of 18.5 kohm. ``make trim-curve`` gives the PA's
   code 1 and code 15 as 1.28% and 19.72% on ss, 1.93% and 28.26% on tt and
   3.13% and 40.99% on ff. The range is 2.7 sigma on ss, 3.4 on tt and 4.1
   on ff.

With the wider range, hand runs of tcl/mismatch.tcl (extracted pa, other
blocks schematic) hold samples 1 to 80 at slow, worst 1.58% (sample 78, PA
code -15), 0.84% at the test condition, samples 1 to 20 at fast, worst 2.38%
(sample 13, the driver as before, the PA's worst 1.17%), and samples 1 to 20
at tt, worst 1.56%. Ripple at full-scale codes reads 0.061% at tt, 0.164% at
slow (0.155% before) and 0.169% at fast (0.169%) in ``signoff sim
signoff/ondavo.toml ripple``. The cost is the ff step: a stored code can
leave half of 3.13% on the PA there, against 2.50% before. The clean-clone CI
run of 1b99b7d gives the same worst figures as the hand runs: 1.56% at tt,
1.58% over the 80 samples at slow, 2.38% at fast, and ripple 0.169% at fast.

The 500 samples at slow of section 5.12 then found ss parts beyond this
range, and the PA's unit became 13.1 kohm of rhigh and rppd (section 5.12),
then 15.6 kohm (section 5.13).

5.11 Operating point at slow process and 125 C
----------------------------------------------

The CI run of the 18.5 kohm PA unit (commit 9d2bb05, clean clone) lost
gain_slow_hot: the sparam bench's operating point at slow process and 125 C
stopped in gmin stepping, source stepping and the transient op alike, after
the HBT self-heating limit received NaN. The same deck converged with the
PA's leg resistors 13.5, 13.7, 15 and 19 um long and stopped at 13.0, 13.6,
14.0 and 14.5 um (ngspice on copies of the run's deck), so the failure is the
solver's path, not the circuit, whose legs are off at code zero. With
abstol at 100 pA and vntol at 100 uV, as in the mismatch bench, every one of
those lengths converges after dynamic gmin stepping. sparam now uses them,
and its figures at tt, slow, fast and slow process at 125 C agree with the
earlier run to the printed digit (``signoff sim signoff/ondavo.toml sparam``).

``make crossings`` then lost two loopgain runs. At slow process and 125 C the
operating point stopped the same way, and loopgain now takes the same
tolerances beside its gmin of 10 pS. At fast MOS with slow passives the
bias had started (vcas_drv 1.863 V), but ngspice's note on gmin stepping,
written to stderr, split the printed line in the shared log, so the bench
read no voltage. It now keeps stderr in its own file. Both crossings give
the phase margins of the earlier record again (``signoff sim ... loopgain``).

5.12 Driver range short on ss parts
-----------------------------------

Every figure of this section comes from the extracted pa with the other
blocks as schematics.

With the driver's unit of 21 kohm of rhigh, code 15 moved an ss part's driver
reading 19.85% at 27 C and 2.5 V, and the zero-code driver reading has a
sigma of 7.05% on ss (samples 1 to 800, one operating point a sample by
hand), so the range covered 2.8 sigma. The rows arm_balance_slow_wide and
arm_balance_at_trim_slow_wide now run samples 1 to 500 at slow. In ``signoff
sim signoff/ondavo.toml mismatch --corner slow --samples 500`` on commit
f36651b, samples 393, 461 and 498 read 22.14%, 22.57% and -20.60% on the
driver at code zero, stopped at full code and kept 4.79%, 6.96% and 3.55% at
the slow corner. Sample 125 read 25.38% on the PA, beyond its 19.72%, and
kept 8.96%.

Three causes stack up on an ss part near full code:

1. The step follows beta (section 5.10), so the range is shortest on ss.
2. The driver's helper ran on its arm's base current alone, about 10 uA on
   tt and 5 uA on bcs HBT, so the line's source resistance was high at small codes and the
   first step on ff was 4.24% against 2.76% a code on average. Shorter legs
   alone raise it in proportion: a range of 26% on ss would put it near 5.5%.
3. The held code drifts near full code. On one ss part balanced at 27 C with
   the driver at code -15, the imbalance read -0.23% at 27 C, -2.93% at
   -40 C and 2.33% at 125 C. The trim's effect at -40 C was 1.10 of its 27 C
   value and the part's mismatch 1.22, and at 125 C 0.95 against 0.84; on
   tt 1.08 and 0.93 against 1.17 and 0.85 (hand runs of an intermediate
   netlist with 10 um rhigh legs and the 50 uA of step 1 below). rsil over rhigh turns the leg current down
   faster than the trim needs.

The fix, in the order it was tried:

1. A standing current in each driver helper: an rppd resistor from the
   helper's emitter to ground. With 50 uA the first step on ff fell from
   4.02% to 2.24% on the same part while code 15 moved 35.9% against 39.1%
   (hand runs, seed 1). On the Nx=1 helper it lowered the driver's arm
   current 3.3% at tt: the reference HBT's collector rose 45 mV with the
   helper's VBE, its base current fell from 0.197 to 0.154 uA, and its
   68 kohm base resistor no longer matched the arm's Ib R_B drop. The helper
   became Nx=4 with 25 uA (36 kohm), which left the arm current 0.2% above
   its former value (operating point at tt, by hand). Section 5.13 raised it
   to 100 uA on Nx=10.
2. rppd in series with rhigh in every leg. rppd has almost no temperature
   coefficient and a narrower corner spread than rhigh, so the law of
   section 5.1 is weaker (0.73 and 1.45 for the driver, 0.71 and 1.52 for the
   PA) and the unit moves less with process: 0.97 of its tt value on wcs and
   1.05 on bcs for the driver, against 0.91 and 1.15 with rhigh alone, from
   the kit's coefficients.
3. A longer range for both stages. With 13.0 kohm for the driver, sample 458
   of the new draw, whose driver reads -30.27% at code zero on ss (4.2 sigma),
   kept 5.68% at the slow corner at code -15. The driver's unit became 4 um
   of rhigh and 19 um of rppd (10.4 kohm) and the PA's 7 um and 14 um
   (13.1 kohm), both retuned in section 5.13.

Every device that is added changes the draw of every later device, because
ngspice draws in netlist order, so a sample number names another part in the
new circuit. The zero-code readings of samples 1 to 800 on ss give a sigma
of 7.23% for the driver and 7.24% for the PA there, and the widest parts are
samples 458 (-30.27%), 564 (26.09%) and 762 (22.41%) on the driver and 231
(21.71%) on the PA (by hand, extracted pa, other blocks schematic).

``make trim-curve`` on that circuit (commit 17b5a9e) gave code 1 and code 15
below. The driver's range was 4.4 sigma of its ss spread and the PA's 3.7, so
on ss the PA was the stage whose range is shorter. Section 5.13 retuned both.

=========  ==============  ==============  ==============
Stage      ss (%)          tt (%)          ff (%)
=========  ==============  ==============  ==============
Driver     2.13 / 31.82    2.86 / 42.82    3.79 / 55.49
PA         1.71 / 26.55    2.49 / 36.54    3.80 / 49.80
=========  ==============  ==============  ==============

The hand runs of ``signoff sim signoff/ondavo.toml mismatch`` on this
circuit hold every sample: 500 at slow, worst 2.02% (sample 407, the driver
at code 0) and 1.22% at the test condition; 20 at tt, worst 1.76%; 20 at
fast, worst 2.15% and 1.95% at the test condition. Sample 458 keeps 0.35%.
Held at full code on ss, sample 458 (driver at -15) reads 0.27% at 27 C,
0.38% at -40 C and -0.34% at 125 C, and sample 231 (PA at 13) -0.09%, 0.28%
and -0.76%. ``signoff sim`` gives ripple of 0.063%, 0.177% and 0.169% at tt,
slow and fast (0.061%, 0.164% and 0.169% before), the bias loops 60.7, 62.0
and 55.8 degrees (driver lines 84.2, 86.7 and 79.6), and wake-up 47.2 ns at
tt. The cost is the ff step of the PA, 3.80% against 3.13%, while the
driver's falls from 4.24% to 3.79%, and 0.13 mW in the two standing currents.
``make crossings`` on this circuit (runs/crossings.txt) keeps the PA arm
lines' 43.7 deg at slow MOS with fast passives, and the driver lines' margin
there rises from 55.2 to 82.4 deg. The bias time constant there falls from
18.7 to 10.1 ns, the largest (20.7 ns, slow process at 125 C) is unchanged,
the full-scale ripple at slow rises from 0.164% to 0.177%, and the other
figures move little.

The first clean-clone CI run of this circuit (commit f0a059a) lost
op1db_slow_hot, pae_slow_hot and staged_compression_slow_hot: the power
bench's operating point at slow process and 125 C stopped after gmin and
source stepping, as sparam's had in section 5.11. An operating point of the
run's own deck by hand stops with the power chain's abstol of 10 pA and
vntol of 10 uV and converges with 100 pA and 100 uV, which the power chain
now takes, as sparam and the mismatch bench do.

The clean-clone CI run of 17b5a9e ends SIGNOFF PASS on both configurations
with the figures of the hand runs above for mismatch, ripple and loopgain.
With the looser tolerances op1db_slow_hot reads 8.88 dBm (8.85 before),
pae_slow_hot 12.24% (12.23%) and staged_compression_slow_hot 8.41 dB (8.32
dB), and ``make op1db-band`` reads 9.10, 8.88 and 8.65 dBm at 76, 79 and
81 GHz (9.07, 8.85 and 8.61 dBm before, runs/op1db_band.txt). runs/op1db_fine.txt
was not recorded again.

5.13 Held code drifts at the fast corner
----------------------------------------

Every figure of this section comes from the extracted pa with the other
blocks as schematics.

The 20 samples of arm_balance at fast never reached a driver code beyond 4.
Samples 1 to 100 at fast (``signoff sim signoff/ondavo.toml mismatch
--corner fast --samples 100`` on commit 424163a) held two ff parts that
missed at the fast corner: sample 53 (driver -32.41% at code zero, code -10)
kept 3.28% and sample 82 (driver -22.42%, code -6) 3.02%, each within 1.53%
at the test condition. The rows arm_balance_fast_wide and
arm_balance_at_trim_fast_wide now run those 100 samples.

On a nominal ff part the driver's code 8 moved the reading 29.34% at 27 C
and 2.5 V and 23.65% at the fast corner, 0.81 of it, while the untrimmed
imbalance of the ff parts whose driver reads 15% or more at code zero fell
to 0.86 to 0.89 of its 27 C value (one operating point a part at each
condition, by hand). A held code at 10 therefore drifted about 2% toward the
part's untrimmed sign, on top of up to half of its 3.8% step. The line drop
of code 8 rose only 1.22 times from 27 C to the fast corner, against the
1.44 of the resistor ratio, for two reasons.

1. The legs ran at 2.2 times the diode's current density at 27 C (6.8
   against 3.0 uA/um on tt) and more when hot, so a leg's Vgs stood 53 mV
   above the diode's at 27 C and 103 mV above it at 125 C on ff. That took
   up part of the rise of the resistor ratio, and more on ff, whose legs
   carry the most current.
2. Code 8 raised the driver helper's current from about 30 uA to 185 uA on
   ff. Its VBE lifted the reference HBT's collector by 44 mV at 27 C, which
   lowered that HBT's base current, so the drop on its 68 kohm base resistor
   fell 2.2 mV and the helper's emitter with it. That part, 14% of the line
   drop at 27 C, fell to 0.85 of itself at the fast corner, and it moved with
   the rail. At 125 C it was 2.34 mV at 2.5 V and 2.00 mV at 2.625 V, 1.6%
   of the code's effect.

The fix keeps the cell's structure and draws no new device.

1. The driver's legs are six times wider (18 um a unit) and the PA's twice
   (6 um), so the driver's run at 0.4 of the diode's density and the PA's
   near it. On ff a driver leg's Vgs now stands 63 mV under the diode's at
   27 C and 58 mV under it at 125 C, and the Rfilt part of the line drop
   rises 1.35 times.
2. The driver helper carries 100 uA of its own (Rstand 9.2 kohm) on Nx=10
   in place of 25 uA on Nx=4, so the helper's emitter part is 7% of the line
   drop, and its VBE, with the driver arm current, stays where it was (the
   arm current falls 0.37% at tt). 200 uA on Nx=4 lowered the driver arm
   current 3.2%, as the 50 uA of section 5.12 had.
3. The units are retuned (section 5.1), so the ss ranges stay near their
   former values.

By hand as before, code 8 on the nominal ff part now keeps 0.86 (driver) and
0.89 (PA) of its 27 C effect at the fast corner, and on the nominal ss part
1.17 and 1.16 at the slow corner (1.20 and 1.18 before), against 1.20 to 1.23
and 1.17 to 1.19 for the untrimmed imbalance of the widest ss parts
(datasheet section 7). The PA's factor moves
with its code (0.81 at code 1 to 0.92 at code 15 on ff), because its helper
in pa carries no standing current. The ranges and steps are in section 5.2
and datasheet section 7.

Hand runs of the search on this circuit hold samples 1 to 100 at fast
(worst 2.10%), samples 1 to 88 and the widest parts at slow (worst 2.02%)
and samples 1 to 20 at tt (worst 1.64%), and section 5.4 gives the CI run.
``signoff sim`` gives full-scale ripple of 0.063%, 0.177% and 0.171% at tt,
slow and fast (0.063%, 0.177% and 0.169% before), bias loops of 60.5, 61.9
and 55.6 degrees (driver lines 89.5, 91.3 and 86.4) and a quiescent power
of 132.8 mW at tt (132.6 mW before). ``make crossings`` on this circuit
(runs/crossings.txt) keeps the PA arm lines' 43.6 deg at slow MOS with fast
passives, and the driver lines' margin there rises from 82.4 to 89.5 deg.

The clean-clone CI run of 4a3aea8 ended SIGNOFF PASS on ondavo but lost
pa_stability at fast: pa_sparam's operating point, whose trim codes are all
zero, stopped with "timestep too small" after gmin stepping, with ngspice
warning of a singular matrix at the node between rhigh and rppd of an off PA
leg. With abstol at 100 pA and vntol at 100 uV, as in sparam and the
mismatch bench (section 5.11), it converges at every corner and gives k of
5.146, 6.718 and 4.060 at tt, slow and fast, the figures of
runs/pa_stability.txt (``signoff sim signoff/pa.toml pa_sparam``).


6 Drawn PA core
===============

The PA core is drawn by ``make layout`` (layout/pa.tcl in Magic, with every
device a kit KLayout PCell read after ``gds readonly true``). It measures
151.4 by 222.4 um. The n arm is drawn right of the centre line and the p arm
is its mirror image. Each arm is one Nx=8 device wide. Its two CE devices are
stacked along the centre line with their emitter rails side by side, each
with its CB device beyond it, so the lower pair is the mirror image of the
upper one. Both CE emitters of an arm lie under one Metal3 to Metal5 sheet,
which faces the other arm's sheet across the centre line and leaves the cell
as the pin emitter_p or emitter_n (section 9).

Each CB device has its own base network beyond it (section 9.9). A 14 um
cap_rfcmim plate stands against the centre line, fed from the device's base
rail by a riser outward of the device, and the damping plate stands beyond
it, fed through its damping resistor. The upper group's base leaves the cell
as cb_p or cb_n and the lower group's as cb_lower_p or cb_lower_n, and no
conductor inside the cell joins them. The bottom plates of each group meet
those of the other arm on a Metal5 spine on the centre line, which reaches
the group's own pin (plate_gnd above, plate_gnd_lower below) only through
the group's plate return resistor. A bridge resistor joins the CB bases of
each group across the centre line between the CB devices and the plates.
Cneut_p sits at the centre line over the upper CB devices and Cneut_n over
the lower ones.

Outward of the devices run the risers and the TopMetal1 out strip, which
joins both CB collector bars. The cascode feed resistor and the damping
resistors lie beside the plates, and the cascode and base clamps sit beyond
the out strip on gnd strips of their own with substrate ties. The reference
HBT and the beta helper sit in the upper CE row beyond them, with the rppd
unit array below. The 8 R_B units and the 9 reference base resistor units of
an arm are one array of the same rppd unit, interleaved with a reference
unit at each end, and each reference line's Miller capacitor lies beyond its
beta helper. The emitter resistor rows of both arms lie at the bottom of the
cell on pa's gnd rail, centred on the centre line so that both share one
centroid. gnd, vcc, vcas, pd and pdcas are drawn in one piece for each arm
and are joined by the macro (``joined`` in signoff/pa.toml and
signoff/ondavo.toml). The kit's rules ask for no dummy devices here, and
none are drawn. The picture below is drawn from build/layout/pa.gds by
``make layout-plot``.

.. figure:: plots/pa_layout.png

   Drawn PA core, n arm on the right (layout/pa.tcl, ``make layout``)

The sign-off figures of the drawn core with its CB groups decoupled at their
devices are listed below. The k figures are printed by ``make pa-stability``
(runs/pa_stability.txt), which runs ``signoff sim signoff/pa.toml pa_sparam
--corner CORNER`` on the extracted layout and again with ``--schematic``,
with the emitter estimates of section 9 in the bench. The DRC, LVS and
wiring figures come from ``signoff run signoff/pa.toml --only
pex,drc,lvs``.

The kit's KLayout deck, which signoff's drc runs, checks the wide-line metal
spacings (M1.e, M1.f, Mn.e and Mn.f) as the separation of a metal from its
own wide part, which reports nothing where both lines are wide (hand runs of
its metal1 and metaln tables on two-line test cells: every rule flagged
beside a narrow line, none between two wide ones). ``make layout-spacing``
(layout/spacing.tcl) reads these rules alone from Magic's full DRC of
build/layout/pa.gds, and ``make test`` stops on any of them
(signoff/pending, tool_drc_wide_spacing). The closest such space is the
inner mid riser's, 0.275 um from the 1.56 um wide CE emitter rail against
the 0.24 um of M2.e.

=================================  ==========  ==========  ==========
Figure                             tt          slow        fast
=================================  ==========  ==========  ==========
DRC errors (kit deck)              0
Wide-line spacing faults (Magic)   0
LVS                                match
pa.wiring_fF (extracted, "c")      582.0
k_min, extracted layout            5.131       6.703       4.001
k_cm_min, extracted layout         2.381       2.533       2.293
k_min, schematic                   11.87       14.21       10.23
k_cm_min, schematic                2.472       2.487       2.572
=================================  ==========  ==========  ==========

6.1 Vias at the edge of their metal
-----------------------------------

The first via stacks failed V1.c, V1.c1 and TV1.d. Magic's GDS rule fills a
via box with cuts to 5 nm of its edge (0.5 um for TopVia2), so a via box as
large as its metals leaves no enclosure. Every via is now painted inside its
metals with an inset of 0.06 um (0.45 um for TopVia1).

6.2 Labels left on empty space
------------------------------

Labels placed over shapes of the read-only kit cells were moved to space by
Magic, and LVS found no port. Each label now sits on a wire drawn in the top
cell.

6.3 CE collectors of an arm apart
---------------------------------

LVS found 8 npn13G2 where the schematic has 4 parallel pairs, because the
two CE collectors of an arm met only through their own CB emitters. The
collector rails are joined across the gap between the devices.

6.4 Row 2 plates without their feed
-----------------------------------

The upper plate row came out with every top plate on a net of its own. The
TopVia2 box of its feed was 1.8 um high, and after Magic's 0.5 um border and
the first 0.6 um inset no cut fitted. TopVia2 takes no extra inset now, and
its box is 4.5 um high.

6.5 vcc and emit shorted or open
--------------------------------

The vcc labels of the two beta helpers were not connected, so a TopMetal1
bar joins them across the centre line. The gnd end of each emitter resistor
lies under the emit end of the other arm's resistor, and its first riser
shorted emit to gnd. The gnd end now turns back inside the row on Metal2
before it rises to the bus.

6.6 Stage unstable after extraction
-----------------------------------

With the first extracted core (eight 10 um plates an arm), differential k
fell to 0.11 at tt (schematic 1.36), with k below 1 from 85 to 200 GHz. Hand runs of the deck that signoff
sim wrote (run.sp), with groups of extracted capacitors removed from its
cells.spice, showed that the coupling between mid and out (5.4 fF per arm)
sets it. 2.34 fF of that lies inside the two Nx=8 kit cells of an arm,
between the collector rail and the emitter rail, and the schematic does not
carry it. The cells' own 2.34 fF alone gives k of 0.73 in the extracted core,
and 1.17 fF between collector and emitter of each CB device added to the
schematic gives 0.80, so no wiring change restores k above 1. The damping
resistor (a quarter to five times its value) and the strap estimate (two and
four times) do not move it, and a shorter strap makes it worse. Cross-coupled
capacitors that cancel the coupling do restore it. In the same hand runs,
6 fF from out_p to mid_n and from out_n to mid_p, added to the extracted
core, give differential k of 1.85 (tt), 2.05 (slow) and 1.73 (fast), and
4.4 fF gives 1.35 (tt) and 1.12 (fast). Common-mode k stays below zero with
them (-1.77 at tt), and it is already 0.998 (tt) and 0.558 (fast) on the
schematic in this bench. The fix is given in 6.8.

With the present CB network (four 14 um plates an arm, a 10 um damping
resistor and the output resistor), extracted k is -0.168 at tt against
1.493 on the schematic. Removing every extracted capacitor on out gives
1.007, removing those on mid gives 0.912, and 6 fF of cross-coupling gives
only 0.66, with k now least near 200 GHz.

The out wiring was tried three ways with the first CB network. The table
below gives the coupling and k at tt for each.

===================================================  ==========  ==========
Out wiring                                           mid-out fF  k_min tt
===================================================  ==========  ==========
Risers on the collector rail, Metal3 bar             5.36        0.113
Risers 1.5 um up, between the mid risers             2.99        0.585
Rows along the whole rail 2.2 um up, TopMetal1 bar   4.42        0.288
===================================================  ==========  ==========

Only the last meets the current densities of 6.7, so it is the one drawn.

6.7 DC current density of the arm wiring
----------------------------------------

The first arm wiring did not meet the DC current densities of the kit's
technology LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA for each
Via1 to Via4 cut, 1.4 mA for each TopVia1 cut, TopMetal1 15 mA/um). With
16 mA in each Nx=8 device, a mid riser with three Via1 cuts carried about
4 mA against 1.2 mA, and the 1.24 um Metal3 out bar 32 mA against 2.5 mA. The
drawn core now has, for each device, a 16 um Metal1 sheet on each collector
rail, four mid risers 2.4 um wide with 12 Via1 cuts each, a Metal3 sheet
under the whole emitter rail with 108 Via2 cuts, 72 Via1 and 17 TopVia1 cuts
on the CB collector, a 3.3 um TopMetal1 out bar, and a gnd bus stacked up to
TopMetal2. The kit cells' own rails are left as drawn.

6.8 CB bases inductive above 100 GHz
------------------------------------

Both instabilities of 6.6 come from the CB base network. Above the plates'
self-resonance near 100 GHz the CB bases see an inductance, and an
inductive base turns the output resistance of a common-base stage negative.
The extracted coupling from out to mid (4.43 fF an arm) and from out to cb
(8.20 fF an arm) feeds that back into the stage.

In common mode the strap carries no current, so the bases return to ground
only through the plates and the plate_gnd via. In the macro with the
extracted core (``signoff sim X sparam --corner tt``, X being
signoff/ondavo.toml with the drawn pa added as a [[cell]]), the common-mode
output reflection exceeded 1 from 135 GHz (1.017 at 174 GHz), which gave
k_cm_min of -162. The bottom plates of both arms now meet on one bus, and a
5 ohm rsil (10 by 5.9 um, Rplate) joins that bus to the plate_gnd pin.
Differential plate currents cancel on the bus, so only common-mode current
flows through it and the differential figures do not move.

In differential mode the bases see the strap (11 pH a side) in parallel
with the plates. A 5 ohm rsil across the CB bases (2.5 by 0.5 um, Rbridge)
damps that path, and two 12 fF cap_cmim (2.78 um square, Cneut_p and
Cneut_n) from each out to the other arm's mid cancel the out to mid
coupling. Neither alone is enough. The hand runs below were made on the
deck that ``signoff sim signoff/pa.toml pa_sparam --corner CORNER`` wrote
for the extracted core (tt unless named), with elements added to its
cells.spice.

============================================  ==========  ==========
Change to the extracted core                  k_min       k_cm_min
============================================  ==========  ==========
None                                          -0.168      -1.448
Out to mid coupling removed                   0.575       -1.024
Out to cb coupling removed                    0.115       -1.293
Out to mid, out to cb, cb to mid removed      1.033       -0.790
Base resistors of 10 ohm in series            0.130       0.701
Base resistors of 30 ohm in series            0.246       1.627
Rplate 5 ohm                                  -0.168      2.240
Rplate 20 ohm                                 -0.168      3.092
Rplate, 6 fF cross to mid                     0.664       1.750
Rplate, 8 fF cross to cb                      0.097       2.413
Rplate, Rbridge 3 ohm                         0.538       2.240
Rplate, Rbridge 10 ohm                        0.245       2.240
Rplate, Rbridge 10 ohm, 6 fF cross to mid     1.337       1.750
Rplate, Rbridge 5 ohm, 6 fF (fast)            1.409       1.908
Rplate, Rbridge 5 ohm, 4.4 fF (fast)          1.003       2.064
Rplate, Rbridge 5 ohm, 8 fF (tt)              2.209       1.704
Rplate, Rbridge 5 ohm, 8 fF (slow)            2.541       1.749
Rplate, Rbridge 5 ohm, 8 fF (fast)            2.048       1.722
Rplate, Rbridge 5 ohm, 10 fF (fast)           2.887       1.546
============================================  ==========  ==========

Series base resistors cost 1.5 to 5.7 dB of gain at 79 GHz and leave k low
in band, so they were not kept. The runs above still had the 1 kohm output
resistor. With 8 fF cross capacitors drawn, the extracted core gave k_min of
2.282 (tt), 3.030 (slow) and 1.694 (fast). Once the output resistor was
removed, it gave 1.251, 1.974 and 0.664. Hand runs at fast on that core
gave 1.299 with 2 fF more cross capacitance, 0.891 with 7.5 ohm more across
the bases, 1.599 with both, and 2.153 with 4 fF more (k_cm_min 1.375). The
cross capacitors are now 12 fF, which gave k_min of 3.061 (tt), 4.634 (slow)
and 2.002 (fast) and k_cm_min of 1.331, 1.316 and 1.402 on the core with the
CE devices side by side. With every estimate doubled (``--at est_scale=2``)
that core gave k_min of 2.915 (tt) and 1.877 (fast), and k_cm_min of 1.342 and
1.422.

The macro figures with the extracted core are listed below, from
``signoff sim X sparam --corner CORNER`` (the est_scale=2 and 125 C rows
come from the same runs). The before rows had the 1 kohm output resistor
and none of the changes of this section. The row gain_slow_hot (slow at
125 C, at least 14 dB) keeps 1.7 dB of margin.

==============================  ==========  ==========  ==========
Figure (extracted pa)           tt          slow        fast
==============================  ==========  ==========  ==========
k_min, before                   24.6        25.4        25.0
k_cm_min, before                -162.4      -26.5       -347.9
k_cm_min, est_scale=2, before   -190.8      -98.7       -315.9
gain_min_db, before             27.5        24.7        29.9
gain_min_db at 125 C, before    23.8        17.9        29.9
k_min                           64.7        93.3        49.3
k_cm_min                        504.5       446.7       603.2
k_min, est_scale=2              73.2        102.5       57.6
k_cm_min, est_scale=2           480.8       426.3       575.4
gain_min_db                     25.4        22.5        27.7
gain_min_db at 125 C            21.7        15.7        27.7
==============================  ==========  ==========  ==========

6.9 Reference line compensation
-------------------------------

The beta-helper loop of each PA reference line (follow to the helper base,
helper emitter through the reference base resistor to the reference base,
reference collector back to follow) had too little phase margin against the
specification's 45 degrees. A 100 fF cap_cmim (8.1 um square, Cmiller_pa_p
and Cmiller_pa_n) from follow to base_ref splits the poles. Each is drawn
beyond its beta helper, with base_ref taken there on Metal4 under both HBTs
and follow on TopMetal1 above the vcc bar.

The loop gain was found by hand with Middlebrook's voltage and current
injection at the helper base of the p line, on the deck that
``signoff sim signoff/pa.toml pa_sparam --corner CORNER --schematic`` wrote,
its S-parameter run replaced by an AC run from 100 kHz to 100 GHz. The
figures below come from the schematic.

===============  ==========  ==========  ==========  ==========
Corner           Margin      Crossover   Margin      Crossover
                 without     without     with        with
===============  ==========  ==========  ==========  ==========
tt               30.4 deg    299 MHz     82.9 deg    18.8 MHz
fast             22.9 deg    299 MHz     79.4 deg    21.1 MHz
===============  ==========  ==========  ==========  ==========

The low-frequency loop gain stays at 22.7 dB (tt) and 26.8 dB (fast).

The lower crossover slows the reference lines at wake-up. With the
extracted core in the macro (``signoff sim X wakeup --corner CORNER``) the
wakeup figure is 52.8 ns at tt and 55.9 ns at slow (49.6 ns at fast, run
before the output resistor was removed), against 43.4 ns at tt without the
capacitors, and ready_settled stays below 0.07%. Both rows keep their
limits (100 ns and 2%), and ready still rises 89.9 ns after en.

6.10 Mid riser beside the CE emitter rail
-----------------------------------------

The inner mid riser of each pair, 0.6 um of Metal2, stood 0.225 um from the
1.56 um wide CE emitter rail over 1.56 um, under the 0.24 um of M2.e, at
four places. signoff's drc passed it, because the kit deck does not check
two wide lines against each other (section 6). The riser now stands at x =
1.9 to 2.5 um, 0.275 um from the rail, and ``make layout-spacing`` reads
these rules from Magic's full DRC in ``make test``. It failed on the former
layout with six M2.e tiles and passes on this one. ``make pa-stability`` was
recorded again: extracted k_min moved from 4.059 to 4.060 at fast.

7 Integration
=============

7.1 Bias loops with too little phase margin
-------------------------------------------

The loop gain bench (``signoff sim signoff/ondavo.toml loopgain``, schematic)
gave the beta-helper loops of the arm lines 34.0 degrees (driver) and 25.0
degrees (PA, with its reference devices in pa) at fast, and 46.9 and 33.2 at
tt, against 45. The second pole of each loop is the reference HBT's base,
fed through the reference base resistor. A capacitor from the follower node to
ground made it worse (24.8 degrees at 0.3 pF). A Miller capacitor from each
reference HBT's collector to its base splits the poles. In a hand run of the
bench's deck at fast, 100 fF gave 56 (driver) and 79 degrees (PA), and 300 fF
gave 74 and 87.

7.2 Operating point lost at a passive crossing
----------------------------------------------

With the trim cell in the macro, sparam at fast MOS with slow passives and
HBTs (2.625 V, 125 C, ``crossings/passives.toml``) stopped with "timestep too
small" in the operating point, at the bias feed cascode. The nodes between
each trim leg's resistor and its open switches have no DC path while the code
is zero. Every simulation now has an rshunt from each node to ground. 1 Tohm
was enough for sparam, but the power deck's operating point at tt and 125 C
still failed, and 10 Gohm clears both. It moves no sparam figure at tt, and it
raises the power-down current at fast from 0.33 to 0.50 uA, which is counted
in the figure as leakage that the silicon does not have.

7.3 Power bench past its time limit
-----------------------------------

With the trim cell, the new CB networks and the drawn pa, the power deck ran
past its 25 minutes at tt (``signoff sim signoff/ondavo.toml power --corner
tt``, four other runs on the machine). The first 3 ns of the deck took 92 s
on one thread with the extracted pa and 101 s with pa's schematic, so the
extraction does not slow it. The whole deck is about 35 minutes a corner, and
the bench's limit is 50 minutes. CI therefore takes longer than its 30 minute
aim, which signoff/pending lists.

7.4 CB base current of the drawn pa
-----------------------------------

The quiescent bench read the CB base current of pa from the devices' own
base currents, which the extracted netlist names differently, so the run
failed with the drawn core. The bench now takes it from the drop across pa's
two cascode feed resistors at their nominal 18.3 ohm.

7.5 Power bench probe inside the drawn pa
-----------------------------------------

The power deck printed the RF current of one PA plate from the plate's own
inductor branch, which the extracted netlist does not name, so every power
run failed in the clean-clone CI run with "no such vector as iplate_pa", and
with it every row of that bench. The deck now prints the plate current of the
driver only. The PA plate figure of 4.6 is from the schematic pa.

7.6 Inductance estimates with the drawn pa
------------------------------------------

``make decap`` (runs/decap.txt) was repeated with the extracted pa. With the
matching inductors' resistance at its DC estimate, differential k is now
above 1 at every corner and scale, where the table of 4.1 (schematic pa)
gave -12.8 to -22.2.

======  =====  =============  ==============  =============  ==============
Corner  Scale  k, 79 GHz R    k_cm, 79 GHz R  k, DC R        k_cm, DC R
======  =====  =============  ==============  =============  ==============
tt      0      156            522             27.3           414
tt      1      85.2           505             13.1           401
tt      2      94.4           482             15.3           383
slow    0      208            463             48.5           365
slow    1      120            447             25.5           354
slow    2      129            427             28.4           338
fast    0      129            623             16.6           497
fast    1      66.7           605             7.13           483
fast    2      76.0           577             9.09           462
======  =====  =============  ==============  =============  ==============

7.7 Host line capacitance on iref
---------------------------------

``make iref-line`` (runs/iref_line.txt) sweeps the host's line capacitance
on iref from 1 to 5 pF in the wakeup bench. Up to 2 pF wake-up is at most
54.6 ns and the ready error at most 0.053% at every corner. At 3 pF wake-up
is 69.8 ns at tt and 75.7 ns at fast, with a ready error of 0.57% at fast,
and at slow the transient stopped with "timestep too small" at the mirror
feed cascode Qfeedc, 1.3 us into the run, at 3, 4 and 5 pF. At 4 pF the
ready error is 1.97% at tt and 2.92% at fast, against the 2% of
ready_settled, and at 5 pF wake-up is 106.8 ns at tt and 114.9 ns at fast,
past its 100 ns. The largest line
capacitance met at every corner is therefore 2 pF; the slow runs from 3 pF
give no figure.

7.8 Stage bench without the sense pins
--------------------------------------

pa_sparam still instantiated match_mid and match_out without their sense
pins, so every run of signoff/pa.toml failed in the clean-clone CI run with
"too few parameters". The bench now gives them their pins and also carries
the trim cell at code zero, as the macro does. ``make pa-stability``
(runs/pa_stability.txt) then gives k_min of 3.09, 4.68 and 2.02 and k_cm_min
of 1.34, 1.32 and 1.41 at tt, slow and fast on the extracted pa, where the
table of section 6 has 3.06, 4.63 and 2.00 and 1.33, 1.32 and 1.40.

7.9 OP1dB lost with the drawn pa
--------------------------------

With the drawn pa, the power bench at tt gives an OP1dB of 7.29 dBm, a
saturated power of 13.49 dBm and a small-signal gain of 26.3 dB (``signoff
sim signoff/ondavo.toml power --corner tt``), where the schematic of the
first cut gave an OP1dB of 11.23 dBm and a saturated power of 15.93 dBm at tt
in its CI run. At tt and 125 C the OP1dB is now 6.75 dBm. A hand run of the same deck cut to four levels (-40, -15, -9 and
-3 dBm, 3 ns each) at tt, once with the extracted pa and once with pa's
schematic in its place, gives the differential peak amplitudes below.

=========  ==========  ==========  ==========  ==========
Available  pa input,   output,     pa input,   output,
(dBm)      extracted   extracted   schematic   schematic
=========  ==========  ==========  ==========  ==========
-40        0.0142 V    0.0928 V    0.0145 V    0.126 V
-15        0.273 V     1.343 V     0.267 V     1.732 V
-9         0.507 V     1.913 V     0.468 V     2.265 V
-3         0.714 V     2.117 V     0.669 V     2.475 V
=========  ==========  ==========  ==========  ==========

The driver delivers the same drive to both. The PA stage compresses first in
both: its voltage gain falls 2.5 dB from -40 to -15 dBm available. The drawn
pa has 2.6 dB less small-signal gain and 1.3 dB less output swing at -3 dBm,
which points at the output capacitance of the drawn collector wiring and the
12 fF cross capacitors (6.8) detuning match_out, whose shunt inductance was
set on the schematic. Not yet fixed: match_out is to be retuned on the
extracted pa and the PA's compression at -15 dBm found, and the power rows
that miss stand in signoff/pending with their figures.

7.10 Crossings
--------------

``make crossings`` (runs/crossings.txt) ran the shortest benches at slow and
cold, fast and hot at 2.375 V, slow process at 125 C, and the passives
against the transistors (``crossings/passives.toml``). Every figure there
meets its row's limit. In the record made with the 40 pH output feed of 7.11
the closest are s11 of -10.84 dB and a bias time constant of 23.5 ns at slow
MOS with fast passives and HBTs (limits -10 dB and 25 ns), a gain of 20.1 dB
at slow process at 125 C and at fast MOS with slow passives and HBTs (limit
14 dB), and a bias-loop phase margin of 48.5 degrees at slow MOS with fast
passives (limit 45). With the first 77.5 pH feed the gain there was 16.1 dB
and s11 -10.92 dB.

The loopgain bench stopped at slow process at 125 C and at fast MOS with slow
passives and HBTs, because its check that the bias had started expected the
cascode lines between 1.5 and 1.9 V, and they sit at 1.97 to 1.99 V there.
The window is now 1.5 to 2.1 V. Run again after the change (``signoff sim
signoff/ondavo.toml loopgain --corner slow --at temp=125`` and ``signoff sim
crossings/passives.toml loopgain --corner fast_mos_slow_passives``), the
smallest phase margins are 79.8 and 78.7 degrees, and the record of 7.11
holds both runs.

In the clean-clone CI run of this revision the power rows give an OP1dB of
7.29, 5.71 and 8.25 dBm at tt, slow and fast, a saturated power of 11.80 dBm
at slow, and at slow process, 125 C and 2.375 V an OP1dB of 3.39 dBm and a
peak PAE of 5.09%. op1db, psat, op1db_slow_hot and pae_slow_hot stand in
signoff/pending with these figures.

7.11 Output match retuned on the drawn pa
-----------------------------------------

match_out's feed inductors and series capacitors were set on pa's schematic.
With the drawn pa its collector wiring adds capacitance at the PA pins, and
the 77.5 pH feed left the stage 2.6 dB short of its schematic gain (7.9).
Hand runs of the power deck cut to four levels (-40, -15, -9 and -3 dBm
available, 3 ns each) at slow process, 125 C and 2.375 V, extracted pa, give
the output power below for each feed and series capacitor.

==========  ========  ========  ========  ========  ========
Feed (pH)   Cser      -40 dBm   -15 dBm   -9 dBm    -3 dBm
==========  ========  ========  ========  ========  ========
60          67 fF     -21.74    2.77      7.26      9.82
50          67 fF     -20.49    4.00      8.38      10.69
45          84 fF     -19.66    4.83      9.15      11.33
40          84 fF     -19.21    5.26      9.55      11.63
40          101 fF    -19.23    5.24      9.56      11.70
35          101 fF    -19.47    5.00      9.30      11.53
==========  ========  ========  ========  ========  ========

Before, with the 50 pH feed and 67 fF, the power bench gave an OP1dB of
10.05, 8.44 and 10.91 dBm at tt, slow and fast, a saturated power of 13.86 dBm at slow, and
at slow process, 125 C and 2.375 V an OP1dB of 5.83 dBm and a peak PAE of
8.74% (``signoff sim signoff/ondavo.toml power``, extracted pa).

The feed is now 40 pH and the series capacitor 84 fF, which present
9 + j20 ohm at each PA pin. The 42 pH feed with either capacitor did not
reach an operating point at this crossing (timestep too small at the
reference line's feed cascode Qfeedc), while 40, 45 and 50 pH did. The cause
was not found. With 40 pH the power bench reaches its operating point at
every corner and at the crossing, and gives an OP1dB of 10.15, 8.83 and
10.71 dBm at tt, slow and fast, a saturated power of 14.58 dBm at slow, a
largest collector-base voltage of 2.61 V at fast, and at slow process, 125 C
and 2.375 V an OP1dB of 6.94 dBm (limit 7) and a peak PAE of 11.07%
(``signoff sim signoff/ondavo.toml power``, extracted pa). The differential
k stays above 120 at every corner with the estimates as drawn and doubled
(``signoff sim signoff/ondavo.toml sparam``, runs/decap.txt), and k of the
extracted stage between its networks is 3.42, 5.12 and 2.26 at tt, slow and
fast (runs/pa_stability.txt).

7.12 OP1dB at slow process and 125 C
------------------------------------

This section first read the miss as the PA stage compressing at a fixed
input level. The measured cause is the driver. At this crossing the stages
bench put the driver's output 1 dB point only 0.29 dB above the PA's input
1 dB point (8.5), and the model's block fits there gave the driver 3.98 dB of
gain against 10.49 dB at tt, while the PA kept 17.2 of its 20.0 dB (model
bench, ``signoff sim signoff/ondavo.toml model --corner slow --at
temp=125``). Both stages compressed together, and the driver, at 3.1 mA an
arm, set the point. None of the changes below touched the driver, so none
moved it. The driver of 7.17 closes the row.

Each change below was made on the 50 pH feed with 67 fF in the hand deck of
7.11, with the output power at the same four levels.

==============================================  ========  ========  ========  ========
Change                                          -40 dBm   -15 dBm   -9 dBm    -3 dBm
==============================================  ========  ========  ========  ========
None                                            -20.49    4.00      8.38      10.69
Cascode resistor in rppd, vcas 1.72 V here      -20.70    3.85      8.41      11.16
R_B 200 ohm (rppd unit 3.07 um, both arrays)    -20.64    3.89      8.43      10.87
R_B 400 ohm                                     -20.46    4.06      8.53      10.88
Reference emitter resistor 70 um (less I)       -20.77    3.71      8.01      10.43
Reference emitter resistor 130 um (+19% I)      -20.23    4.27      8.72      10.98
Rail at 2.625 V                                 -20.26    4.28      8.82      11.53
==============================================  ========  ========  ========  ========

The gain falls 0.45 to 0.51 dB from -40 to -15 dBm in every case. With 19%
more PA current or 0.25 V more rail it gains 0.3 to 0.4 dB, so the PA stage
is not limited by its class A current or its collector swing. The table was
first read as the PA's input compressing at a fixed drive; the stages bench
shows that the driver compresses at the same level (first paragraph).

The cascode lines rise with temperature (1.97 V at this crossing), which
leaves the CB device 0.24 V of collector-base voltage at rest while the CE
has 0.32 V (hand ``op`` of the sparam deck, extracted pa). Lowering them
(rppd of 16 and 14 um in the hand deck) costs 0.2 to 0.5 dB of gain here for
0.3 to 0.5 dB more at -3 dBm, so they were left as they are.

The cascode line's comment in bias.sch claimed that Rcsil holds vcas within
15 mV of 1.72 V from -40 to 125 C. The operating point at tt gives 1.61 V at
-40 C and 1.85 V at 125 C (hand ``op`` of the sparam deck, extracted pa,
other blocks schematic), and the comment
now says so.

Three attempts on this row are recorded with the drawn pa: the 50 pH feed
(5.83 dBm), the 40 pH feed with 84 fF (6.94 dBm) and the hand runs of this
section. The fourth, the driver of 7.17, meets it.

7.13 First circuit fault
------------------------

The plan put the first circuit fault in the driver's CB base network, caught
by a stability row. No slip there reaches one. With the damping branch
dropped, the plates at a tenth or ten times their side, the p arm's ground
return open or the plates moved behind the 18.4 ohm feed, the whole chain
keeps k above 112 and the driver alone between match_in and match_mid keeps
it above 2.6 (``runs/fault_driver_cb_slips.txt``, ``signoff sim`` of sparam
and drv_sparam on a copy, extracted pa, other blocks schematic). The driver
(Nx=3 per device) is stable between its own networks whatever its base
network does, and the PA stage isolates it from the load.

The project keeps the driver-stage bench (drv_sparam, rows
``driver_stage_stability`` and ``driver_stage_stability_common_mode``), and
the first fault is an entry slip in the driver's bias loop instead. The
Miller capacitor of each driver beta-helper line entered 0.95 um square
instead of 9.5 um takes the least phase margin from 64.8, 66.6 and 59.5 deg
to 43.2, 49.0 and 33.0 deg at tt, slow and fast (``signoff sim loopgain``),
below the 45 deg of ``bias_loop_stability``. It is planted as
``tests/faults/bias_miller_small.patch``.

7.14 Power bench run time
-------------------------

With the drawn pa and the trim cell the power bench took 51, 41, 49 and
26 minutes at tt, slow, fast and slow process at 125 C in the clean-clone
run of 3fd1e4b, so CI took about 55 minutes. Nearly all of it goes into the
compressed levels. At -6 dBm and tt the default truncation-error control
rejected 20,222 of 84,702 steps and took 2.6 times the CPU of the same level
with trtol at 40, which rejected 4,439 and gave 0.01 dB less output power
and the same supply current (hand runs of the bench's deck at that one
level, 6 ns). The 0.3 ps step limit still holds 42 points a period. Relaxing
reltol to 1e-3 instead was as fast, but the operating point of the macro at
tt and 125 C then failed at the mirror's feed cascode Qfeedc, as in 7.11,
so reltol stays at 1e-4. The KLU solver took 72% of the CPU of the
default solver on the first two levels at tt with the same figures, but the
operating point at slow process and 125 C then failed at Qfeedc too, so the
default solver stays.

The small-signal levels barely move the bias, because the DC current changes
by less than 1% below -21 dBm. The deck now holds the three small-signal
levels 2 ns each and every level from -21 dBm 5 ns (12 levels, 51 ns in
all). A 3 ns hold at every level was tried first. It left the supply current
still moving by 1.43% between the last two windows at slow process and
125 C and gave 0.1 dB more OP1dB there, so it was dropped. The figures below
come from ``signoff sim signoff/ondavo.toml power`` (extracted pa, other
blocks schematic).

=======================================  ========  ========  ========  ==========
OP1dB (dBm) / Psat (dBm) / PAE (%)       tt        slow      fast      slow 125 C
=======================================  ========  ========  ========  ==========
14 levels of 5 ns, default trtol (CI)    10.15     8.83      10.71     6.94
                                         15.80     14.58     16.73     11.39
                                         20.45     18.83     20.98     11.07
12 levels, trtol 40 (e0b3ebb)            10.10     8.75      10.55     6.83
                                         15.79     14.56     16.69     11.33
                                         20.36     18.78     20.95     10.94
=======================================  ========  ========  ========  ==========

At slow process and 125 C the relaxed step control reads 0.03 dB less output
power at compression and 0.06 dB less at -3 dBm, on the low side at every
level from -19 dBm. The gain curves are flat where they cross the 1 dB
point, so OP1dB falls by 0.05 to 0.16 dB (most at fast). The bench now errs
by that much on the low side. It took 28, 25, 26 and 19 minutes at tt, slow,
fast and slow process at 125 C with eight other simulations on the machine.
The largest supply current change between the last two windows of a level
is 0.28%, 0.16%, 0.39% and 0.52% at the same corners.

In the clean-clone CI run of e0b3ebb the power bench took 31 minutes at tt,
and CI took 51 minutes, because signoff started the run at slow process and
125 C 19 minutes in and the fault runs took 14 minutes after the rows. That
run missed the 30 minute aim, and 7.15 shortens the runs further.

7.15 CI run time
----------------

CI took 51 minutes in the clean-clone run of e0b3ebb against its 30 minute
aim. signoff starts its runs in the order of the rows, eight at a time, so
the three power runs of the op1db row ran from the start, while the power run
at slow process and 125 C waited 19 minutes behind the other rows' runs. The
fault runs came after every row, with two cores each, and the driver emitter
fault ran the whole model bench at three corners (14 minutes). A profile of
the power deck at -9 dBm and tt (perf, 40 s) put 34% of the CPU into the
PSP evaluation of the MOS devices of bias, clamps, trim and level shifters,
which carry only DC but are solved at every 0.3 ps step. The runs were made
shorter as below (commit 3013493).

* Power bench: 8 levels instead of 12 (-40 and -25 dBm held 2 ns, then -21,
  -17, -13, -9, -6 and -3 dBm held 5 ns, 34 ns in all). OP1dB is read through
  the three levels nearest the crossing (``measure::op1db``), because a
  straight line between levels reads low on the concave gain curve. On the
  12 levels of the run of e0b3ebb, levels 4 dB apart read OP1dB up to
  0.35 dB lower than all 12 with straight lines, and within 0.13 dB of all
  12 with three points. trtol is 100 instead of 40, which took 85% of
  the CPU on 1.5 ns at -9 dBm and tt with 0.01 dB less output (hand runs of
  the bench's deck). reltol 1e-3 was tried again and took 79% of the CPU,
  but the operating point at tt and 125 C failed as in 7.14, and an
  operating point solved first at 1e-4 does not seed the one of the
  transient, so reltol stays at 1e-4.
  The stage and chain sweeps of the model bench were also tried with levels
  of 1.5 ns instead of 2.5 ns. The fits moved (vsat_drv 0.76 to 0.81 V) and
  op1db_error_db rose from 0.21 to 0.46 dB at tt, so the levels had not
  settled and stay at 2.5 ns (``signoff sim signoff/ondavo.toml model
  --corner tt`` on 3013493).
* mismatch: each trim run is the operating point of the woken macro instead
  of a 250 ns wake-up (5.4), 7 s a sample instead of 80 s.
* wakeup: en rises at 595 ns instead of 1295 ns and the run ends 505 ns after
  it as before (1.1 us).
* biasstep: the reference step comes at 500 ns instead of 1 us, and the run
  ends 300 ns after it, about 15 of the largest time constants. In the run
  of e0b3ebb the bias lines moved by less than 0.7 uV between 500 ns and
  1 us, against steps of 675 uV or more.
* stages: a command bench that runs the model bench's wake-up, small-signal
  and stage sweeps alone and prints driver_margin_db. It reads the
  staged_compression row and so carries the driver emitter fault. The stage
  sweeps of both benches take trtol 100 too.
* The rows of the crossing of slow process and 125 C come first among the
  project's rows in signoff/ondavo.toml, so the power run there starts as
  soon as the specification's rows have started theirs.

The table compares the two clean-clone CI runs (extracted pa, other blocks
schematic).

=======================================  ========  ========  ========  ==========
Figure                                   tt        slow      fast      slow 125 C
=======================================  ========  ========  ========  ==========
OP1dB (dBm), e0b3ebb                     10.10     8.75      10.55     6.83
OP1dB (dBm), 3013493                     10.08     8.84      10.62     6.89
Psat (dBm), e0b3ebb                      15.79     14.56     16.69     11.33
Psat (dBm), 3013493                      15.78     14.55     16.68     11.32
Peak PAE (%), e0b3ebb                    20.36     18.78     20.95     10.94
Peak PAE (%), 3013493                    20.39     18.77     20.95     10.93
Wake-up settling (ns), e0b3ebb           51.81     54.61     48.85
Wake-up settling (ns), 3013493           51.83     54.61     48.85
Largest bias time constant (ns), both    17.15     19.15     17.15
staged_compression (dB), e0b3ebb         4.74      3.07      5.65
staged_compression (dB), 3013493         4.65      2.99      5.60
Power run (s), e0b3ebb                   1835      1636      1727      1041
Power run (s), 3013493                   1120      1077      1020      698
=======================================  ========  ========  ========  ==========

The output power at each level that both runs hold moved by 0.025 dB or
less at slow process and 125 C, so the OP1dB changes come from the reading
through three levels. The largest supply current change between the last
two windows of a level is 0.32%, 0.19%, 0.45% and 0.51% at the four
columns. The worst mismatch sample reads 2.60% instead of 2.82%, because the
wake-up run had not settled at -40 C (5.4). In the run of 3013493 the power
run at slow process and 125 C started after 10 minutes, the rows ended after
21 minutes, the fault runs took 6 minutes and CI took 28 minutes (1689 s). On
the same bench ``make op1db-band`` reads 7.15, 6.89 and 6.57 dBm at 76, 79
and 81 GHz at slow process and 125 C (runs/op1db_band.txt).

The next clean-clone CI run, of 65aefd9 (text, records and model parameters
only), took 29.9 minutes (1794 s), because the power run at slow process and
125 C started after 11 minutes and took 12. The power bench then lost its
-6 dBm level, -21 dBm is held 3 ns, and -3 dBm, now 6 dB above -9 dBm, 6 ns
(7 levels, 28 ns in all, commit fb1e6a4). The stages bench stops its PA
sweep short of the two saturated levels, which only the model's Psat needs,
and gives the same driver_margin_db (4.6477 dB at tt). Without -6 dBm the
peak PAE at slow reads the -3 dBm level, 18.52% against 18.77% at -6 dBm
(``signoff sim signoff/ondavo.toml power`` on fb1e6a4). In the clean-clone
CI run of fb1e6a4 (extracted pa, other blocks schematic) the bench read OP1dB of 10.08, 8.83, 10.62 and 6.88 dBm
and peak PAE of 20.39, 18.52, 20.95 and 10.94% at tt, slow, fast and slow
process at 125 C, and took 978, 926, 955 and 659 s. The largest supply
current change between the last two windows of a level is 0.45%, 0.20%,
0.53% and 0.32%. The rows ended after 20 minutes, the fault runs took
6 minutes and CI took 26 minutes (1584 s).

7.16 One OP1dB from both transistor runs
---------------------------------------

At tt the power bench read OP1dB of 10.08 dBm, while the chain sweep of the
model bench read 10.72 dBm on the same transistors. Hand runs of both decks
at the chain's levels (the power bench's deck with its envelope replaced)
gave the same output at -33.6 dBm and 0.16 dB less gain at -17 dBm in the
power bench. Holding each level 5 ns instead of 2.5 ns moved the gain by
0.02 dB or less in both. The difference is the bias. The chain sweep held
every bias line at its rest voltage with an ideal source, while in the
macro the PA arm line sags under the rectified base current of the PA
(3 mV at -19 dBm and 5 mV at -15.6 dBm on vb_pa_p, tt). The PA current then
rose 3.8 mA over the sweep instead of 4.9 mA.

The sag recovers only as the PA reference loop pulls the follow node up.
With the 100 fF Miller capacitor of 6.9 the loop crosses over near 19 MHz,
so a PA stage held at one compressed level lost 0.25 dB of output between
7 and 23 ns and had not settled after 60 ns. The stepped levels of the
power bench were therefore read before the bias had settled. The chain
sweep, rerun with the PA reference fed as below, read OP1dB of 10.10 dBm
at the power bench's holds, 10.30 dBm with 10 ns holds, 10.45 dBm with
20 ns and 10.47 dBm with 40 ns (tt, hand runs of the model bench's chain
deck at the power bench's levels).

Two changes followed.

* The Miller capacitor of each PA reference line is 20 fF (3.6 um square)
  instead of 100 fF. The loop gain bench gives the PA lines 60.4 and 55.7
  degrees of phase margin at tt and fast (``signoff sim signoff/ondavo.toml
  loopgain --schematic``), against 82.2 and 78.8 before and 45 in the
  row. The chain deck with it reads 10.45 dBm at the power bench's holds
  and 10.48 dBm with 20 ns holds, and the power bench itself 10.42 dBm
  (``signoff sim signoff/ondavo.toml power --corner tt`` on a copy with the
  change, extracted pa).
* The model bench feeds each PA follow node from the current that the
  bias gives it at rest (an operating point of one PA stage on the held
  lines) and loads each PA arm line with the bias's filter capacitor, so the
  PA reference loop runs in every stage sweep. Its chain sweep runs at the
  power bench's own levels and holds, read from benches/power.sp, and the
  model's OP1dB is read at the same levels, both through measure::op1db as
  the op1db row reads it. At tt the chain read 10.45 dBm against the power
  bench's 10.42 dBm, and at every level the two outputs agree within
  0.03 dB.

The model's stage laws came from stage sweeps with the other stage
replaced by its small-signal impedance. Driven that way the PA compressed
0.2 to 0.4 dB less than between the driver and the load at the same input
amplitude, also with the power bench's levels and holds, so the model read
OP1dB 0.53 dB above the chain at tt. The PA's Rapp law and the interstage
pull are now fitted between the stage ports of the chain run, and
model_agreement reads 0.20 dB at tt (``signoff sim signoff/ondavo.toml
model --corner tt`` on the copy above). The stage sweeps still give the
driver's law, the rise of each stage's current, vmax_pa_v and the staged
compression.

The power bench's deck is split so that a second deck can share its host,
macro and measures. benches/power_chain.spice holds the supplies, host and
macro, benches/power_measure.spice the control lines, and benches/power.sp
and benches/power_fine.sp their own levels. ``make op1db-fine`` runs the
second deck, 1 dB levels held 15 ns across compression, at tt and at slow
process and 125 C, and records it in runs/op1db_fine.txt.

7.17 Driver of two pairs
------------------------

The driver now has two Nx=3 cascode pairs an arm, stacked on the centre
line, at 6 mA an arm (1 mA an emitter, the density of the one-pair driver).
R_B is halved (rppd 1 um wide, 2.7 kohm), the reference emitter resistor
of each driver line is 84 um (ratio 24), and match_in and match_mid were
tuned again on the extracted pa with every estimate: match_in 65 pH to the
centre tap and 12 pH in series, match_mid 48 pH feeds, 0.12 pF series
capacitors and 13.9 ohm feed resistors. The driver's emitter estimate
follows the two-pair plan (1.16 pH an arm and 0.95 pH of via field,
spice/ondavo.spice).

The figures below are from ``signoff sim signoff/ondavo.toml`` at one corner
each (extracted pa, other blocks schematic), with the mirror of note 10.8
and before Rsoft and Cmcas (below).

====================================  ==========  ==========  ==========  ==========
Figure                                tt          slow        fast        slow, 125 C
====================================  ==========  ==========  ==========  ==========
sparam gain_min_db                    30.10                   31.92       21.26
sparam gain_min_db, est_scale=2       28.11                   28.88       20.31
sparam s11_max_db                     -16.47                  -14.06      -18.97
drv_sparam k_min                      2.26                    1.81
stages driver_margin_db               7.19        5.82        7.98
power op1db_dbm                                                           8.85
power staged_margin_db (bound)                                            8.32
power pae_peak_pct                                                        12.23
quiescent power_mw                    132.37                              127.73
====================================  ==========  ==========  ==========  ==========

The driver's 1 dB point now lies 5.8 to 8.0 dB above the PA's in the stages
bench, so the PA sets OP1dB at every corner and at the crossing, where
op1db_slow_hot reads 8.85 dBm against 7 and the aim of 8. In the power run
there the driver stays within 1 dB over every level, so
staged_compression_slow_hot reads the lower bound of 8.32 dB (the top level's
PA input less the PA's input 1 dB point, datasheet section 4.6). Across
the band there ``make op1db-band`` reads OP1dB of 9.07, 8.85 and 8.61 dBm
and peak PAE of 13.1, 12.2 and 11.4% at 76, 79 and 81 GHz
(runs/op1db_band.txt); at 76 GHz the driver compresses within the levels,
and the measured margin is 8.99 dB.

The first tuning had 74 fF series capacitors in match_mid. With them the
gain at tt was 27.77 dB (2.3 dB less), the power run at the crossing read
OP1dB of 8.69 dBm with a measured staged margin of 6.70 dB, and the wake-up
run at slow and the ripple run at slow stopped with "timestep too small" in
Qfeedc about 5 ns after en_bias. The 0.12 pF capacitors ran at slow, but the
wake-up run at tt then stopped at the same point.

The cause is the start of the reference. In power-down iref rises to vcc
(the pin may draw no current), and ref_gate follows it through Rref, so at
en_bias every NMOS mirror starts with its gate at vcc as Mgate_ref closes
ref_ground. A probe of the ripple deck at slow showed ref_gate at 1.17 V and
iref at 2.24 V 2 ns after the edge, Qfeedc drawing about 0.5 mA through
Rmcas, the cascode gate line mirror_cascode at 0.87 V under a base at
1.75 V, so Qfeedc saturated, and the driver's p follow node at -0.66 V for
about 1 ns (the one-pair design showed -0.64 V and passed). Looser
tolerances, gmin, maxord 2, itl4 of 100 and trtol 1 did not help. Three
changes each moved the stop to another corner or bench: 150 fF or 1.35 pF
across Rmcas, 20 kohm in Qfeedc's base (which also raised ripple at fast
from 0.168% to 0.217%), and 1.35 pF from mirror_cascode to vcc.

The fix takes the edge off the start: Mgate_ref's gate is driven through
50 kohm of rhigh (Rsoft), so ref_ground closes over a few ns and the
mirrors do not slam on, and Cmcas (1.35 pF from vcc) holds the cascode gate
near vcc meanwhile. With both, the wake-up runs give 47.1, 48.4 and
45.8 ns at tt, slow and fast, the ripple runs 0.060%, 0.155% and 0.169%,
the bias step at slow 17.1 ns and power-down at fast 1.95 uA (``signoff
sim signoff/ondavo.toml`` of each bench, extracted pa, other blocks
schematic).

With the larger driver the power deck's operating point at slow process,
125 C and 2.375 V failed ("timestep too small" after gmin and source
stepping). The deck now takes the absolute tolerances of the S-parameter
decks (abstol 10 pA, vntol 10 uV, ten times the defaults), and the point is
found in 12 s on a hand run.

tests/faults/driver_emitters.patch, the earlier cut's two emitters on the
first CE device of each arm, no longer applied to the two-pair driver. The
same slip on every CE device (tests/faults/driver_ce_nx2.patch) gives
staged_compression of 4.58, 3.20 and 5.42 dB at tt, slow and fast
(``signoff sim stages`` on a copy), so no row catches it, and it is kept in
signoff/pending. The planted fault is now the second CE device of each arm
left out of the schematic (Qcep2, Qcen2), which gives 2.95, 1.47 and
3.91 dB, failing the row at slow.

tests/faults/driver_cb_damping.patch still moves no row with this driver:
the driver stage keeps k of 1.84 at tt and 1.35 at fast (against 2.26 and
1.81 without it), and the chain keeps k of 68.9 and 56.4 (against 62.3 and
52.2) (``signoff sim drv_sparam`` and ``sparam`` on a copy).

7.18 The power bench against a fine sweep
-----------------------------------------

``make op1db-fine`` (runs/op1db_fine.txt, on 6699b5d, before the soft start
of 7.17, which moves no RF figure) steps 1 dB levels held 15 ns across
compression. It reads OP1dB of 12.26 dBm at tt and 8.87 dBm at slow
process, 125 C and 2.375 V. The power bench's 7 levels read 8.85 dBm at the
crossing on the same netlist (``signoff sim signoff/ondavo.toml power
--corner slow --at temp=125`` on a copy), 0.02 dB under the fine sweep, and
12.23 dBm at tt in the clean-clone CI run of 677f678, 0.03 dB under. The
bench's error is therefore within 0.1 dB at both. The model bench's chain
sweep reads 12.28, 10.97, 13.27 and 8.91 dBm at tt, slow, fast and the
crossing (``make model-params``, runs/model_params.txt), against 12.23,
10.92, 13.20 and 8.85 dBm from the power bench in that CI run, so the two
transistor runs agree within 0.07 dB at every corner.

7.19 Crossings of the final design
----------------------------------

``make crossings`` on 677f678 (runs/crossings.txt, recorded again with the
trim of section 5.13, extracted pa, other blocks schematic) ran every bench at every crossing to its end, with the soft start
of 7.17. One figure falls under a sign-off limit that the crossing does not
carry: at slow MOS with fast passives the PA arm lines' loop keeps 43.6 deg
of phase margin, against 45 deg at the sign-off corners and 48.5 deg in the
earlier record, taken with the 100 fF Miller capacitors that 7.16 reduced
to 20 fF. It stands in signoff/pending; it was not redesigned here.

``make iref-line`` on the same design (runs/iref_line.txt) gives wake-up
within the limits up to 2 pF of host line on iref at every corner (64.8,
67.2 and 63.3 ns at tt, slow and fast), as before, though 13 to 18 ns slower
with the soft start. The run at slow with 3 pF still stops in Qfeedc
("timestep too small" at 620 ns); those with 4 and 5 pF, which stopped
before, now finish and miss the wakeup limit.

8 Real-number model
===================

The model (model/ondavo_model.sv) is a timed real-number SystemVerilog model
of the macro for Icarus. Its parameters for each corner are in
model/params/CORNER/ondavo_params.svh, written by the model bench
(``signoff sim signoff/ondavo.toml model``, tcl/model.tcl) from its own runs
and copied there by ``make model-params``. The bench simulates the extracted
pa and every other block as a schematic. Its block runs hold the bias lines
at the voltages of its own wake-up run, except the PA reference lines, which
run from their rest feed currents (7.16), so no MOS device of the bias
network is simulated under RF drive. Figures below that come from the model say so.

8.1 Equations
-------------

The input wave a (``|a|^2`` in mW) is the incident differential peak
x = ``|a| / sqrt(5)`` V on 100 ohm. The driver stage gives the differential peak
at pa_in and the PA stage the one at rfout:

- u = R(G_drv x, vsat_drv_v, smooth_drv), with R(s, V, p) = s / (1 + (s / V)^(2p))^(1/2p)
- v = u (1 + pull_pa_pct_per_v2 / 100 min(u, pull_limit_v)^2)
- y = min(R(G_pa v, vsat_pa_v, smooth_pa), vmax_pa_v), and out = sqrt(5) y
  with the phase of both stages

Each stage's gain G is the quadratic in frequency through its complex gain at
76, 79 and 81 GHz, raised by half of dgain_dvcc_db_per_v (vcc - vdd_v) in dB
and scaled by the wake state w. The currents are

- i_pa = i_pa_ma w (1 + di_pa_dvcc_pct_per_v (vcc - vdd_v) / 100) (1 + rise_pa_pct / 100 (y / vsat_pa_v)^2)
- i_vcc = i_pa + i_drv_ma w (1 + di_drv_dvcc_pct_per_v (vcc - vdd_v) / 100) (1 + rise_drv_pct / 100 (v / vsat_drv_v)^2) + i_bias_ma b + i_leak_ua (1 - b)

The states step every 0.1 ns. b follows en_bias with tau_bias_ns. en_cas,
delayed by delay_cas_ns, releases c through two poles of tau_cas_ns. h
follows c with tau_heat_ns and k with tau_kick_ns, and
w = b (c (1 - heat_pa_pct / 100 (1 - h)) + kick_pa_pct / 100 (c - k)).
With both enables low, the output is zero and i_vcc is the leakage.

The runs that give each parameter are listed below, with the typical
values (``make model-params`` on 510ea20, runs/model_params.txt).

==================================  =====================================================  =====================
Parameter                           Run                                                    tt
==================================  =====================================================  =====================
gain and phase of each stage at     .ac of the chain, pa_in over the incident wave and     10.49 and 20.03 dB
76, 79 and 81 GHz                   rfout over pa_in                                       11.79 and 19.18 dB
vsat_drv_v, smooth_drv              driver stage sweep into the PA's input impedance       1.007 V, 1.087
vsat_pa_v, smooth_pa                chain sweep, rfout against pa_in                       2.95 V, 1.16
vmax_pa_v                           PA stage sweep from the driver's output impedance      2.69 V
pull_pa_pct_per_v2                  chain sweep, pa_in against the driver's law            143 %/V^2
pull_limit_v                        PA stage sweep, half again its input 1 dB point        0.329 V
i_drv_ma, i_pa_ma, i_bias_ma        wake-up run, 50 ns average with no RF                  12.13, 35.39, 5.50 mA
i_leak_ua                           wake-up run, vcc pin with both enables low             0.88 uA
rise_drv_pct, rise_pa_pct           supply current of each stage sweep                     50%, 94%
di_drv_dvcc_pct_per_v,              wake-up run, 50 mV rail step                           0.81, 0.80 %/V
di_pa_dvcc_pct_per_v
dgain_dvcc_db_per_v                 .ac of the chain at both rails, each with its bias     0.11 dB/V
tau_bias_ns                         wake-up run, 63% time of vb_pa_p after en_bias         9.26 ns
delay_cas_ns, tau_cas_ns            wake-up run, PA current from en_bias to 80 ns after    5.14, 0.60 ns
tau_heat_ns, heat_pa_pct            en_cas, fitted through the model's own steps           40.4 ns, -1.1%
tau_kick_ns, kick_pa_pct                                                                   1.77 ns, 79%
==================================  =====================================================  =====================

8.2 Bench
---------

The bench runs five ngspice decks and the model at each corner. The block and
chain decks use the stage subcircuits that it cuts from spice/ondavo.spice,
so they keep every wire load and inductance estimate of the chain. Each
sweep holds its levels 2.5 ns, measures the last 80 periods of each level as
benches/power.sp does, and runs with Gear and a 0.3 ps step.

=============  ==========================================================================
Deck           Content
=============  ==========================================================================
wake           The macro from rest, en_bias at 300 ns, en_cas at 320 ns, a 50 mV rail
               step at 550 ns (0.75 us, 0.1 ns step)
small          .ac from 76 to 81 GHz: the chain at vdd and vdd + 50 mV, the PA stage's
               input impedance and the driver stage's output impedance at pa_in
driver_sweep   match_in, driver and match_mid into the PA's input impedance, a reference
               level and ten levels 1.5 dB apart (27.5 ns)
pa_sweep       pa and match_out into 100 ohm, fed through the driver's output impedance,
               a reference level and twelve levels up to saturation (32.5 ns)
chain_sweep    The whole chain, eight levels from 15 dB below to 3 dB above the model's
               input 1 dB point (20 ns)
=============  ==========================================================================

In ``make model-params`` on 3013493 the bench took 5.4, 5.5 and 5.6 CPU
minutes on one thread at tt, slow and fast and 7.2 at slow_hot (its
cpu_minutes figure, with other simulations on the machine), most of it in the
PA stage and chain sweeps.

8.3 Agreement at the corners
----------------------------

The table below gives the bench's figures at each corner from ``make
model-params`` on 510ea20 (runs/model_params.txt). The chain is the transistor sweep of
the bench, and the model's figures come from the model with the parameters
written in the same run. The row model_agreement holds op1db_error_db to
1 dB.

==========  ==========  ===========  ===========  ==========  ===========  ===========
Corner      Chain gain  Chain        Model        Error       Driver       Model Psat
            (dB)        OP1dB (dBm)  OP1dB (dBm)  (dB)        margin (dB)  (dBm)
==========  ==========  ===========  ===========  ==========  ===========  ===========
tt          30.63       12.28        12.18        0.10        7.19         15.58
slow        28.09       10.97        11.04        0.07        5.82         14.77
fast        32.18       13.27        13.03        0.24        7.98         16.47
slow_hot    21.94       8.91         8.95         0.04        3.47         12.99
==========  ==========  ===========  ===========  ==========  ===========  ===========

slow_hot is slow process at 125 C and 2.375 V (``--corner slow --at
temp=125``). The chain's OP1dB lies 0.05 to 0.07 dB above the power bench's
(12.23, 10.92, 13.20 and 8.85 dBm in the clean-clone CI run of 677f678),
since both read the same levels with the PA reference loop running (7.16).
The driver margin is the driver stage's output 1 dB point less the PA
stage's input 1 dB point, both as the amplitude at pa_in, with the driver
loaded by the PA's small-signal input impedance. With the driver of two
pairs (7.17) it is 7.2 dB at tt and 3.5 dB at slow_hot. The model's Psat is the largest output of the PA stage sweep.

``make model-band`` and ``make model-chirp`` run the model alone on these
parameter sets. From 76 to 81 GHz its OP1dB moves by less than 0.1 dB at
every corner, while its small-signal gain falls by 1.5 dB at tt and 2.4 dB at
slow_hot towards 81 GHz (runs/model_band.txt). Over a 20 us chirp with the
50 mV, 1 MHz ripple of the ripple bench, the rail moves the output by at most
0.081 dB peak to peak, at slow_hot and -30 dBm (runs/model_chirp.txt).

8.4 Failures met
----------------

Every figure here is from the model bench at tt unless a corner is named.

The first block sweeps held each level 2 ns and stepped 3 dB at a time, with
a 13 dB jump from the reference level into compression. The PA stage then
compressed by 1 dB at 0.20 V at pa_in, against 0.17 V inside the chain, and
the model's OP1dB was 12.10 dBm against 10.75 dBm on the chain. A hand run of
the PA stage with the chain's own pa_in levels and 2.5 ns holds compressed
within 0.1 dB of the chain, so the lag came from self-heating behind the
large step. The block sweeps now use the chain's hold of 2.5 ns with levels
1.5 dB apart from 6 dB below compression.

Into the fixed small-signal input impedance of the PA, the driver stage
compressed by 0.34 dB at 0.2 V at pa_in, while inside the chain its gain rose
by 0.1 dB at that level. The PA's input impedance moves under drive, and in
the PA stage sweep pa_in rose 0.36 dB above its small-signal share at 0.21 V.
With no term for it the model's OP1dB was 9.84 dBm against 10.68 dBm. The
pull term, fitted up to half again the PA's input 1 dB point and held beyond
it, brought the model to 10.71 dBm on the same data.

Two levels added to the PA sweep to reach saturation moved the Rapp fit, and
the model's OP1dB rose by 0.5 dB. The law is now fitted to the levels with at
most 5 dB of compression, and the output stops at the largest output of the
sweep (vmax_pa_v), which sets the model's Psat at 15.93 dBm at tt.

With the gain of each Rapp law left free, the driver's law at slow_hot took
a gain 0.18 dB above the lowest level and compressed faster than the stage,
and the model's OP1dB was 0.57 dB below the chain. The law's gain is now the
lowest level's, so the law compresses from the same reference as the
figures. The error at slow_hot fell to 0.20 dB, and at tt it rose from 0.003
to 0.26 dB.

A single pole with one self-heating term fitted the PA current after en_cas
only at the bound of its heating term, with an rms error of 0.95% of the final
current. The current overshoots by 5% about 16 ns after en_cas, falls 1.3%
below its final value and recovers over some 10 ns. The release now has two
poles, a decaying kick holds the overshoot and the heating term holds the
slow return, with an rms error of 0.6%. Each fit starts from four points,
because the overshoot and the return have more than one minimum.

With the driver emitter fault of 8.5 at slow_hot, the wake-up run stopped in
its operating point with "timestep too small" at Qfeedc, as the power deck did
in 7.11. The run now starts from rest (uic) with the rail at 0 V, where all
node voltages are known, and its quiescent figures at tt are unchanged.

The bench's cell list holds no standard cell, so the first wake-up deck
stopped at the kit buffers of the enables. It reads the kit's standard cell
file itself.

8.5 Driver emitter count
------------------------

tests/faults/driver_emitters.patch enters the driver's CE devices (Qcep1,
Qcen1) with two emitters in place of three. It was applied to a clone of the
project, the netlists were made again and the model bench was run by hand
(``signoff sim signoff/ondavo.toml model``) at tt and at slow_hot. The table
gives the figures that move.

==========================  ===========  ===========  ===========  ===========
Figure                      tt           tt, fault    slow_hot     slow_hot,
                                                                   fault
==========================  ===========  ===========  ===========  ===========
driver_margin_db            4.74         2.01         0.43         -1.53
chain_op1db_dbm             10.71        9.85         7.25         6.03
model_op1db_dbm             10.97        9.89         7.05         6.01
op1db_error_db              0.26         0.04         0.20         0.02
chain_gain_db               30.19        27.90        20.77        19.22
i_drv_ma                    6.26         4.67         6.55         5.28
==========================  ===========  ===========  ===========  ===========

The model follows the fault within 0.05 dB, so model_agreement does not
catch it. The fault lowers OP1dB at slow_hot to 6.03 dBm, under the 7 dBm of
op1db_slow_hot, which however is already missed at 6.94 dBm and pending.

CI plants the fault against staged_compression, which the stages bench reads
from the same stage sweeps without the fits, the model and the chain sweep.
In the clean-clone CI run of 3013493 the planted fault gave 2.81, 0.35 and
1.93 dB at tt, slow and fast, so it failed the row at slow and fast. Without
the fault the stages bench gives 0.29 dB at slow_hot (``signoff sim
signoff/ondavo.toml stages --corner slow --at temp=125`` on 3013493), where
the model bench gave 0.43 dB above with straight-line readings and trtol 40.

9 Emitter returns
=================

The CE emitters of both stages leave their cells as pins (emitter_p and
emitter_n on pa and on the driver), and their return to ground is an
inductance estimate in spice/ondavo.spice under est_scale, as the CB strap
and the plate vias are. Each stage gets a bus inductance between its two
emitter pins, split at the centre line into two halves that meet at a node
of their own, and a via field from that node to gnd. Differential current
sees only the bus, and only the common mode flows in the via field.
benches/pa_sparam.sp and benches/drv_sparam.sp carry the same estimates
outside their stage. Every figure in this section is from the extracted pa
in the macro, with every other block as its schematic, unless it says
otherwise.

9.1 Drawn emitter sheets
------------------------

Each arm of pa is one Nx=8 device wide. Its two CE devices are stacked
along the centre line with their emitter rails 7.4 um apart, the lower one
mirrored, and both rails lie under one Metal3 to Metal5 sheet. The two arms'
sheets face each other across the centre line and carry the emitter pins. No
emitter rail inside pa is longer than a device, and no substrate tie, clamp
source or emitter resistor touches a sheet. Those sit on pa's own gnd rail
under the lower CB devices. The drawn geometry is listed below.

=========================================  ================================
Quantity                                   Value
=========================================  ================================
Emitter sheet, each arm                    14.8 by 9.4 um, Metal3 to Metal5
Sheet thickness, Metal3 to Metal5          3.53 um
Gap between the arms' kit cell outlines    0.7 um
Gap between the two sheets                 5.55 um
Emitter centroid to centroid               20.35 um
=========================================  ================================

The estimates below use the strap formula 0.2 l (ln(2 l / (w + t)) + 0.5)
nH, with l in mm. The bus runs from centroid to centroid. The via field is
taken as a bar from Metal5 up to a TopMetal2 ground plane of the macro
(8.14 um), whose cross-section is the gap between the sheets by the sheet
width. The driver is not drawn. Its plan follows pa with one Nx=3 device an
arm (centroids 5.55 um from the centre line) and a 4 um sheet over its
emitter and base rails.

=================  ============================  ========  ============  ============
Element            Path                          l (um)    w + t (um)    Value
=================  ============================  ========  ============  ============
lemit_pa_p, _n     pa bus, split at the centre   20.35     9.4 + 3.53    3.35 pH each
lvia_emit_pa       pa via field                  8.14      5.55 + 9.4    0.95 pH
lemit_drv_p, _n    driver bus, planned           11.1      4.0 + 3.53    1.76 pH each
lvia_emit_drv      driver via field, planned     8.14      5.55 + 4.0    1.68 pH
=================  ============================  ========  ============  ============

Note that the lower CB devices reach the cb spine through a 2 um Metal3
riser, 30 um long, beside the devices (22 pH by the same formula), which no
extraction returns and no estimate carries. The path from the upper CB
bases along the spine to the plates was not carried before either. Section
9.9 removes both.

9.2 Gain and stability with the estimates
-----------------------------------------

The table below gives gain_min_db of ``signoff sim signoff/ondavo.toml
sparam --corner CORNER`` (the 125 C rows with ``--at temp=125``) with every
estimate as drawn and doubled, on a copy of 9ff0ec3 before this change and
after it. Before it, est_scale moved the gain by 0.1 dB or less, because the
emitters were shorted to gnd inside pa. After it, doubling the estimates
costs 1.5 to 3.2 dB, so the estimates are live.

============  ==========  ==========  ==========  ==========
Corner        Before      Before,     After       After,
                          doubled                 doubled
============  ==========  ==========  ==========  ==========
tt            29.76       29.77       25.87       23.37
slow          26.92       26.93       23.78       21.74
fast          31.27       31.19       26.99       23.76
slow, 125 C   20.16       20.16       17.98       16.48
============  ==========  ==========  ==========  ==========

The least k of the same runs and of the driver stage bench
(``signoff sim signoff/ondavo.toml drv_sparam``, doubled with ``--at
est_scale=2``) is listed below. Emitter degeneration raises the macro's k.

============  ===============  ===============  ===============  ===============
Corner        sparam k_min     sparam k_cm_min  drv_sparam       drv_sparam
              (doubled)        (doubled)        k_min (doubled)  k_cm_min (doubled)
============  ===============  ===============  ===============  ===============
tt            271.0 (446.0)    465.2 (364.1)    5.325 (5.313)    41.73 (36.18)
slow          309.2 (482.6)    626.0 (338.5)    6.044 (6.040)    36.44 (31.59)
fast          246.5 (429.0)    385.3 (479.4)    4.742 (4.718)    51.45 (45.09)
slow, 125 C   439.1 (624.9)    1649 (1014)      9.227 (9.271)    80.86 (71.75)
============  ===============  ===============  ===============  ===============

``make decap`` (runs/decap.txt) was run again. With the matching inductors'
resistance at its DC estimate, k_min is at least 23.0 (fast, estimates at
zero) and k_cm_min at least 210. The extracted stage alone (``make
pa-stability``) kept k_min of 3.886 and k_cm_min of 1.868 at fast, and with
``--at est_scale=2`` 4.539 and 1.746 at tt and 3.346 and 1.544 at fast.

The planted faults were checked on copies of the worktree.
tests/faults/layout_decap_open.patch still applies to layout/pa.tcl (its
hunk's line numbers were moved), and after ``make layout`` the LVS of
``signoff run signoff/pa.toml --only lvs`` fails with five cap_rfcmim
against four. tests/faults/driver_emitters.patch
was made again against the new driver schematic and still enters Qcep1 and
Qcen1 with Nx=2.

9.3 Power sweep with the estimates
----------------------------------

The power bench was run once at tt and once at slow process and 125 C
(``signoff sim signoff/ondavo.toml power --corner tt`` and ``--corner slow
--at temp=125``) with the estimates as drawn. Its figures are listed below
against the clean-clone CI run of fb1e6a4 (README). The matching networks
were not tuned again for the emitter estimates, so these are figures of the
old match on the new stage.

==============  ==========  ==========  ==============  ==============
Figure          tt, before  tt          slow, 125 C,    slow, 125 C
                                        before
==============  ==========  ==========  ==============  ==============
op1db_dbm       10.08       9.77        6.88            5.93
psat_dbm        15.78       15.44                       10.34
pae_peak_pct    20.39       19.83       10.94           8.96
gain_ss_db                  26.11                       18.45
==============  ==========  ==========  ==============  ==============

op1db_slow_hot was already missed (pending) and falls a further 0.96 dB, and
pae_slow_hot keeps 0.96 points over its 8% limit. Psat at slow process and
125 C is under the 12 dBm stretch aim.

9.4 Emitter centroids further apart than planned
------------------------------------------------

The plan put the arms' emitter centroids about 17 um apart, near 2 pH an
arm. The kit's Nx=8 cell reaches 3.35 um past its outer emitter fingers on
each side, so with the cell outlines 0.7 um apart the centroids are
20.35 um apart, and the drawn sheets give 3.35 pH an arm. The estimate
carries the drawn value. With it the macro keeps 4.0 dB over the 14 dB limit
at slow process and 125 C, and 2.5 dB with every estimate doubled.

9.5 Substrate ties off gnd
--------------------------

The first LVS of the redrawn core put every device's substrate on a net of
its own (untied_substrate). The via stacks from the tie Metal1 up to the
Metal3 gnd rail were boxes 0.2 and 0.3 um high, in which Magic places no
cut, so the ties and the clamp sources sat on a Metal1 island without the
gnd label. The rail now has one row of cuts in a 0.55 um strip below the
ties.

9.6 mid of the two pairs apart
------------------------------

The same LVS found 12 npn13g2 where the schematic has 8 once parallel
devices are merged. Each CE collector met only its own CB emitter, so each
arm had two mid nets, as in 6.3. A 0.6 um Metal2 link on the inner side of
each arm now joins the two CE collector sheets. It carries only the
difference of the two pairs' currents.

9.7 TopMetal1 bar under width
-----------------------------

The vcc bar that joined the beta helpers across the upper CE row would have
crossed the new out strips, so vcc now crosses the centre line under the
clamps. DRC found it 1.6 um wide (TM1.a, 1.64 um). It is 2.0 um now.

9.8 Load pull bench behind its cell
-----------------------------------

benches/loadpull.sp still placed the first cut's pa, with 12 nodes and a
single cb node inside the cell, so ``make loadpull`` could not have run
against the present pa. It now places the present ports with both CB bases
on one node and the emitter estimates of 9.1. With the reference lines
grounded, the transient stopped at its first point with "timestep too small"
in Qref_pa_p, which sat saturated with its collector at 0 V. The reference
collectors are tied to vb now, and a 0.5 ns hand run of the deck at tt
starts cleanly with 16.6 mA an arm. The load pull itself was not run again.

9.9 CB base groups
------------------

Each CB device of pa now has its own base network at the device, so no CB
base reaches its plates through a long rail inside the cell. The upper CB
devices of both arms form the upper group and the lower ones the lower
group. Each group has, for each arm, a decoupling plate against the centre
line with its feed outward, over a riser from the device's base rail, and a
damping plate beyond it with its own damping resistor. The bottom plates of
both arms meet on a Metal5 spine on the centre line, and each group has its
own plate return resistor, bridge resistor and pins. The upper group keeps
cb_p, cb_n and plate_gnd with the cascode feed and clamp, and the lower
group brings out cb_lower_p, cb_lower_n and plate_gnd_lower. The 40 by 40 um
damping plate of each arm is split into two plates and the 5 ohm plate
return into two of 10 ohm, so both groups together keep the values of 6.8.
The drawn parts of each group are listed below.

=========================================  ====================================
Part                                       Value
=========================================  ====================================
Decoupling plate, each CB device           cap_rfcmim 14 by 14 um, 10 um feed,
                                           0.30 pF, 8.3 pH, resonant near
                                           100 GHz
Damping branch, each CB device             5 ohm rsil (10 by 5.9 um) and
                                           cap_rfcmim 28 by 28 um, 1.18 pF
Plate return, each group                   10 ohm rsil (5 by 5.9 um)
Bridge, each group                         5 ohm rsil (2.5 by 0.5 um)
Riser, base rail end to the plate feed     2 um Metal3 for 7.9 um, then a
                                           Metal3 to TopMetal1 stack, 17 um
                                           in all
Bottom plates of the two arms              0.8 um apart, joined on the spine
Upper to lower CB base rail end            22.9 um, outside the cell
=========================================  ====================================

The riser inside each group is about the length of the Nx=8 cell (19.7 um)
and is not carried. The conductor between an arm's upper and lower CB bases
is an estimate in spice/ondavo.spice and benches/pa_sparam.sp, as is the via
field at each plate return, by the strap formula of 9.1.

==============================  ==================================  ==========  ==========  ============
Element                         Path                                l (um)      w + t (um)  Value
==============================  ==================================  ==========  ==========  ============
lriser_pa_p, _n                 upper to lower CB base of an arm,   22.9        4 + 3       10.9 pH each
                                TopMetal2
lvia_pa, lvia_lower_pa          Rplate head (10 by 5 um Metal5) to  8.14        10 + 5      0.95 pH each
                                the TopMetal2 ground plane
==============================  ==================================  ==========  ==========  ============

The figures below come from ``signoff sim signoff/ondavo.toml sparam
--corner CORNER`` with ``--at est_scale=1`` and ``--at est_scale=2`` (the
125 C rows with ``--corner slow --at temp=125``), extracted pa, against the
after columns of 9.2. Gain moves by at most 0.36 dB, and doubling every
estimate still costs 1.5 to 3.3 dB.

============  ==========  ==========  ==========  ==========
Corner        gain 9.2    gain 9.2,   gain        gain,
                          doubled                 doubled
============  ==========  ==========  ==========  ==========
tt            25.87       23.37       25.97       23.41
slow          23.78       21.74       23.78       21.70
fast          26.99       23.76       27.35       24.01
slow, 125 C   17.98       16.48       17.83       16.33
============  ==========  ==========  ==========  ==========

The least k of the same runs is listed below, with the doubled figure in
parentheses.

============  ===============  ===============  ===============  ===============
Corner        k_min 9.2        k_min            k_cm_min 9.2     k_cm_min
============  ===============  ===============  ===============  ===============
tt            271.0 (446.0)    233.4 (394.4)    465.2 (364.1)    664.1 (316.5)
slow          309.2 (482.6)    279.7 (446.7)    626.0 (338.5)    676.2 (328.8)
fast          246.5 (429.0)    201.7 (362.3)    385.3 (479.4)    725.1 (341.1)
slow, 125 C   439.1 (624.9)    377.6 (567.8)    1649 (1014)      1797 (956.3)
============  ===============  ===============  ===============  ===============

The extracted stage alone (``signoff sim signoff/pa.toml pa_sparam --corner
CORNER``, as drawn and with ``--at est_scale=2``) is listed below. Before
this change it gave k_min of 5.070 (4.539) at tt and 3.886 (3.346) at fast,
and k_cm_min of 2.067 (1.746) and 1.868 (1.544).

============  ===============  ===============
Corner        k_min            k_cm_min
============  ===============  ===============
tt            5.131 (4.996)    2.381 (2.080)
slow          6.703 (6.670)    2.533 (2.279)
fast          4.001 (3.817)    2.293 (1.923)
============  ===============  ===============

The new estimates are live but carry little current, because each group has
its own plate and bridge. Hand runs on the deck of ``signoff sim
signoff/pa.toml pa_sparam --corner fast`` with only the riser estimates at
0, 2 and 4 times their value gave k_cm_min of 2.272, 2.307 and 2.302
against 2.293, and with only the plate via estimates at 2 and 4 times 2.362
and 2.491. On the deck of ``signoff sim signoff/ondavo.toml sparam --corner
slow --at temp=125`` the riser at 0, 2 and 4 times gave gain_min_db of
17.822, 17.828 and 17.827 against 17.829, and k_min of 372.3, 376.3 and
375.2 against 377.6.

The conductors drawn inside each group were tried as inductors added to the
extracted deck of ``signoff sim signoff/pa.toml pa_sparam`` (strap formula,
rounded up). The table gives the least k at tt and fast.

================================================  =========  =========  =========  =========
Added to the extracted core                       k_min tt   k_cm tt    k_min      k_cm
                                                                        fast       fast
================================================  =========  =========  =========  =========
Nothing                                           5.131      2.381      4.001      2.293
7 pH in series with each plate (riser)            4.350      2.413      3.364      2.353
14 pH in series with each plate                   4.222      2.456      3.270      2.413
22 pH in each damping branch                      4.959      2.364      3.838      2.269
20 pH between each spine and its Rplate           5.131      2.628      4.001      2.462
All three doubled, every estimate doubled         4.337      1.545      3.356      1.412
================================================  =========  =========  =========  =========

``make decap`` (runs/decap.txt) was run again. With the matching inductors'
resistance at its DC estimate, k_min is at least 27.26 (fast, estimates at
zero) and k_cm_min at least 282.9 (tt, doubled). ``signoff sim
signoff/ondavo.toml drv_sparam`` gives the figures of 9.2 to the last digit
at every corner and scale. ``signoff run signoff/pa.toml --only
pex,drc,lvs`` finds no DRC error and an LVS match, and ``make pa-stability``
was recorded again (table of section 6). A quiescent run at tt reads
icb_pa_ua of 57.86 from the feed drop. The power, load pull, model and
ripple benches were not run. tcl/model.tcl lists the elements of each stage
and fails on any element of ondavo it does not know, so the model bench
will stop at lriser_pa_p until lriser_pa_p, lriser_pa_n and lvia_lower_pa
join its list of pa elements. benches/loadpull.sp places the new ports with
all four CB bases on one node.

tests/faults/layout_decap_open.patch now leaves out the strap from the upper
n plate's bottom plate to the spine. On a copy of the worktree, after ``git
apply`` and ``make layout``, ``signoff run signoff/pa.toml --only lvs``
fails with 36 nets in the layout against 35, that bottom plate on a net of
its own.

9.10 Plate sides read the other way by the extraction
-----------------------------------------------------

The first cut drew each decoupling plate 28 um along its feed and 10 um from
it (0.42 pF, 6 pH, resonant near 100 GHz). LVS matched, but the extracted
netlist named every such plate l=28u w=10u in either orientation, which the
kit's model takes as 12 pH. Extracted k_min at fast was 3.634 where a hand
run with the plates as drawn gave 4.286. The plates are square now, which
the extraction cannot read the other way. Note that any cap_rfcmim that is
not square is simulated in the extracted core with its longer side as l.

9.11 One bridge for two groups
------------------------------

With the bridge resistor across the upper group only, extracted k_min was
1.970 at fast (1.211 with every estimate doubled), because the lower group's
differential base had no damping. Hand runs on that deck gave 4.007 with
5 ohm across the lower bases as well, and 3.426 with 4 fF more cross
capacitance instead. Each group now has its own bridge.

9.12 Spacings of the first group layout
---------------------------------------

The first DRC of the new floorplan broke four rules. TGO.b: the cascode
clamp's thick oxide was 0.03 um from the ties of its gnd strip, which moved
0.4 um down. MIM.e and TM1.b: the riser's TopMetal1 touched the plate's MIM
edge and came 0.36 um from its top plate, and it now starts 1.3 um from the
plate. M5.f: the spine's fillers stood 0.37 um from the plates' Metal5 over
more than 10 um, and they stand 0.6 um from it now.

10 Cascode lines and trim reference
===================================

Each cascode line (vcas_drv, vcas_pa) is a shunt regulator fed from the
reference. A PMOS source of 1.4 mA (Mcsrc, 14 units of the switched-source
diode) drives the line, and a PMOS shunt (Mshunt, 200/0.5 um) returns what the
line does not use to ground. The shunt's gate is driven by the collector of a
sense HBT (Qsense, Nx=1), biased at 100 uA by a PMOS copy of the same diode
(Mpull) and loaded by 100 kohm of rhigh (Rgate). The sense base sits on a
divider from the line, R2 of rsil (Rcsil, 3.5 kohm) to the base and R1 of rsil
and rppd in series (Rcbe and Rcbep, 3.1 kohm) to ground, and a 27 uA sink
from ref_gate (Msink) draws on the base through its cas_on switch. The line
therefore sits at VBE (1 + R2/R1) plus 27 uA times R2, about 0.1 V of it from
the reference current. R2 over R1 is rsil over a mix of rsil and rppd, so the
ratio rises with temperature and cancels most of the VBE drift. A 2 pF Miller
capacitor (Ccomp) across the sense HBT sets the loop's dominant pole, and the
150 fF across R2 (Cbyp) is kept. While pdcas is high, Mcgate holds the shunt
gate at ground and Mcdiv, widened to 10/0.45 um, takes the whole source
current, so Mcsrc stays in saturation.

The line voltages and the rest collector-base voltages of both stages are
given below, from ``signoff sim signoff/ondavo.toml quiescent`` at each
condition (extracted pa, other blocks schematic). The CB figure is the least
of the four CB arms and the CE figure the least of the four CE arms. Both
arms of a stage read alike within 0.1 mV.

=======================  ========  ========  ======  ======  ======  ======  ========
Condition                vcas_drv  vcas_pa   CB drv  CB pa   CE drv  CE pa   Power
                         (V)       (V)       (V)     (V)     (V)     (V)     (mW)
=======================  ========  ========  ======  ======  ======  ======  ========
tt, -40 C                1.752     1.752     0.680   0.664   -0.088  -0.091  102.8
tt                       1.801     1.801     0.603   0.586   0.049   0.046   115.3
tt, 125 C                1.790     1.790     0.575   0.558   0.184   0.179   125.8
slow                     1.806     1.806     0.492   0.477   -0.065  -0.069  98.3
fast                     1.712     1.711     0.795   0.774   0.140   0.136   134.0
slow, 125 C              1.866     1.865     0.367   0.355   0.228   0.222   111.1
fast, 2.375 V            1.710     1.710     0.547   0.526   0.137   0.131   120.2
=======================  ========  ========  ======  ======  ======  ======  ========

At slow process, 125 C and 2.375 V the rows cb_headroom_slow_hot and
ce_headroom_slow_hot read 0.355 V and 0.222 V against 0.3 V and 0.2 V. The
lines move 50 mV from -40 to 125 C at tt and 155 mV over all seven
conditions, so the aim of about 0.1 V is met over temperature and missed over
process (note 10.6). At fast the internal collector-base voltage at rest (the VBIC
junction, from the operating point of the hand-run deck below) is 0.68 V on
the driver's CB and 0.65 V on the PA's, under the 0.85 V where the kit's
avalanche grows. Under compression the largest collector-base voltage is
2.605 V at fast (power bench, vcb_max_v) against 4 V.

The lines' own figures below come from a hand-run deck of the macro at its
operating point (extracted pa), with 1 A of AC current injected into each line
at 1 MHz, and then 0.5 mA of DC current pushed into each line. The loop phase
margins come from ``signoff sim signoff/ondavo.toml loopgain`` at each corner.

=========================  =========  =========  =========  =========
Figure                     tt         slow       fast       slow, 125 C
=========================  =========  =========  =========  =========
vcas_drv at 1 MHz (ohm)    11.2       10.3       13.3       24.3
vcas_pa at 1 MHz (ohm)     11.5       10.6       13.6       27.3
vcas_pa, 0.5 mA in (mV)    0.9        0.6        1.8        1.8
vcas_drv loop (deg)        88.6       89.3       88.8
vcas_pa loop (deg)         99.4       98.4       101.5
=========================  =========  =========  =========  =========

The other rows that the bias and trim touch were run again at tt and at the
corner that was worst before the change, and they hold.

====================================  ===========  ===========  ===========
Row (figure)                          tt           slow         fast
====================================  ===========  ===========  ===========
quiescent_power (mW)                  115.3
powerdown_current at 125 C (uA)       0.984                     1.197
wakeup settle_ns (ns)                 46.4         57.9         45.7
ready_settled (%)                     0.165        0.329        0.061
bias_time_constant (ns)               16.9         18.7         17.1
bias_loop_stability (deg)             64.9         66.7         59.5
arm_balance, 20 samples (%)           2.40
====================================  ===========  ===========  ===========

The power-down current at fast rose from 0.497 to 1.197 uA, mostly the
off-state leakage of the doubled line sources, against a budget of 5 uA of
sg13_hv leakage. tests/faults/bias_miller_small.patch still applies to
xschem/bias.sch, and with it bias_loop_stability reads 33.0 degrees at fast on
a copy (``make netlist``, then ``signoff sim signoff/ondavo.toml loopgain
--corner fast``), so the fault is still caught.

The power bench at fast (``signoff sim signoff/ondavo.toml power --corner
fast``) gives vcb_max_v of 2.605 V against 4 V, with OP1dB 10.64 dBm, psat
16.71 dBm and a peak PAE of 20.6%. At slow process and 125 C the stages bench
(``signoff sim signoff/ondavo.toml stages --corner slow --at temp=125``) gives
driver_margin_db of -0.08 dB, against 0.29 dB before. The PA's CB now rests
at 0.36 V instead of 0.25 V there, so the PA's input 1 dB point rose to
-14.12 dBV, above the driver's output 1 dB point of -14.20 dBV. The driver
itself is not changed here.

The trim's unit current now comes through a cascode (section 5.1), so it no
longer follows the rail, and its 44/0.5 um source gives 110 uA, which keeps
the steps and range of section 5.2. The ripple bench drives the ten trim pins
from the host through kit buffers on vddl, like the enables, and runs two
cases in one deck as alter runs: code zero, and both stages at code 15. Both
signs of the full-scale case were run by hand at fast (``signoff sim
signoff/ondavo.toml ripple --corner fast --at trim_sign=0`` and ``=1``, on
revision 4dc51be, before the trim source was resized), and they read
0.27812% and 0.27811%, so the deck runs sign 0. The figures of each
case are given below (``signoff sim signoff/ondavo.toml ripple`` at 1 MHz,
extracted pa, other blocks schematic). ic_shift_pct is the worse case.

==========  ==================  ==================  ===============
Corner      Code zero (%)       Full scale (%)      vcas_pa ripple
                                                    (mV)
==========  ==================  ==================  ===============
tt          0.049               0.067               0.28
slow        0.154               0.211               0.45
fast        0.180               0.287               0.38
==========  ==================  ==================  ===============

The 0.1% aim is met at tt only, and the full-scale case misses the 0.2% limit
at slow and at fast (note 10.4). The slow figures come from ``signoff sim
signoff/ondavo.toml ripple --corner slow``, the others from ``make
ripple-sweep``.

The rail-rejection budget at fast is given below. Each path's share was
found on a hand-run deck of the macro at fast, as the change of the PA
current's in-phase ripple at 1 MHz (.ac, 50 mV on the rail) when that path's
node is held quiet by a large capacitor (ref_gate, iref, vcas_pa), or when the
PA beta helpers' collectors are fed from a quiet supply. The shares of the
small-signal run do not add up exactly, and the total reads about two thirds
of the bench's transient figure, which the last column gives (code zero at
fast, ``make ripple-sweep`` at 1 MHz). The full-scale case reads 0.287% there.

===========================================  ==========  ==========  ==========
Path                                         Code zero   Full scale  Code zero,
                                             (.ac, %)    (.ac, %)    bench (%)
===========================================  ==========  ==========  ==========
PA devices alone, with ref_gate held quiet   0.247       0.327
Reference and mirrors through ref_gate       -0.128      -0.129
Beta helpers' collectors on the rail         0.027       0.100
Host reference through iref                  -0.015      -0.015
Cascode line vcas_pa                         -0.003      -0.003
Total                                        0.120       0.199       0.180
===========================================  ==========  ==========  ==========

The PA devices alone move 0.25% in phase at fast, and the reference path
takes half of that back, so the figure rests on a cancellation that no limit
guards. The cascode line, now stiff, contributes almost nothing. Against the
0.2% limit, code zero leaves 0.02% at fast, and full scale goes 0.087% over
it, about what the helpers add at full scale (0.073% on the .ac deck).

10.1 Line impedance above 50 ohm
--------------------------------

A first line with its drop on a VBE multiplier (R2 in rsil, R1 in rsil and
rppd) and still one shunt HBT held its voltage, but showed 100 to 144 ohm at
1 MHz (hand-run .ac deck, tt to slow
process at 125 C), because the multiplier raises 1/gm by its ratio. The rsil
line it replaced showed 82 to 113 ohm on the same deck, so it never met the
50 ohm either. The shunt is now a PMOS driven by the sense HBT, with 11 to 27
ohm at 1 MHz and at most 1.8 mV of change for 0.5 mA pushed into the line.

10.2 Line loop with a negative return ratio
-------------------------------------------

The first two-stage line read "loop gain is not negative feedback at the
lowest frequency" in the loopgain bench, although a transient with a kick
settled. The sense HBT's output conductance is negative below its thermal
pole (-0.43 uS at 100 uA, self-heating), so with a current-source load alone
the sense collector showed a negative resistance and the return ratio at the
base came out at -1557. A 100 kohm rhigh from the sense collector to ground
outweighs it, and the return ratio is now positive. A resistor to the line
instead did not help, because the PMOS follows its gate. A 2 pF Miller
capacitor then took the phase margin from 28 to 97 degrees or more.

10.3 Line overshoot at wake-up
------------------------------

With the shunt gate pulled to vcc while the cascodes were held off, the line
rose to the rail at en_cas before the sense HBT pulled the gate down through
the Miller capacitor, and wake-up took 76.6 ns at tt against 51.8 ns before.
Mcgate now holds the gate at ground while pdcas is high, so the shunt starts
conducting as the line rises. The line peaks at 2.16 V for about 15 ns, and
wake-up takes 46.4 ns at tt and 57.9 ns at slow.

10.4 Full-scale trim breaks the ripple row
------------------------------------------

The cascoded trim reference did not lower the ripple at full scale. With the
trim legs' gate held quiet on the hand-run deck the full-scale figure stays,
and with the PA beta helpers' collectors on a quiet supply it falls from
0.199% to 0.099% (.ac at fast). The legs draw their current from the arm line
through the beta helper, up to 230 uA at code 15 against the few uA the helper
carries otherwise. The helper's collector sits on vcc, so its self-heating and
Early voltage move its VBE with the rail, and that reaches the arm line
outside the reference loop. The cascode even loses a small cancellation that
the uncascoded source gave (0.183% without it on the same deck). The helper
of the PA lies in pa, which this change leaves alone. The fix is to draw the
trim current from the follow node (follow_pa_p, follow_pa_n), where it lowers
the reference HBT's current and no helper carries it, with sg13_hv legs whose
current does not follow rsil over rhigh, or to feed the helpers' collectors
from a quiet node in pa. Neither is done, and ripple misses its limit at fast
with full-scale codes.

10.5 Trim steps 10% small with the cascode
------------------------------------------

With the cascode the trim source lost the extra current that its 1.8 V of Vds
gave, and the range fell from 22.0% to 19.9% for the PA and from 28.1% to
26.9% for the driver (``make trim-curve``). The source and its cascode are
now 44/0.5 um, and the ranges were 21.8% and 29.3% with the PA's unit of
26 kohm (section 5.10).

10.6 Line spread over process
-----------------------------

The line moves 50 mV over temperature at tt, but 155 mV from fast (1.71 V) to
slow process at 125 C (1.87 V). R2 over R1 is rsil over mostly rppd, and the
two resistors' corners differ by 8% between wcs and bcs, and the sense VBE
differs by 21 mV between the HBT corners at 125 C. With R1 in rsil alone the
ratio holds over process, but then only the reference current's drop in R2
can cancel the VBE drift, and that drop spreads by 14% itself. The aim of
about 0.1 V is therefore missed over process. At fast the lower line gives
the CB 0.77 V at rest (internal junction 0.66 V for the PA and 0.68 V for
the driver), as the rsil line did.



10.7 Helper line
----------------

The PA beta helpers' collectors now sit on a line of their own, vhelp_pa,
built as the cascode lines are (section 10): a PMOS source of 1 mA from
vsrc_gate, a sense HBT on R2 and R1, and a PMOS shunt, with its own clamp on
pd. pa brings the helpers' collectors out as the pin vhelp. At fast the
full-scale ripple fell from 0.287% to 0.158% and code zero to 0.150%
(``signoff sim signoff/ondavo.toml ripple --corner fast``, extracted pa,
other blocks schematic, one-pair driver). At slow it stayed: 0.164% at code
zero and 0.215% at full scale, against 0.2%.

10.8 Mirror headroom at ss, -40 C
---------------------------------

At slow (ss, -40 C, 2.375 V) the full-scale case lifts the p arm's follow
node by 34 mV, to 1.83 V, because its helper carries the 104 uA of the trim
legs, and the arm source pair (Msrc, Msrcc) then has 0.54 V between vcc and
the follow node for two devices of 0.25 V Vdsat each. On a hand-run .ac
deck of the macro at slow (1 MHz, ripple on the rail) the p arm's ripple rose
from 0.114% to 0.198% at full scale, the whole rise through the arm line:
with the line held quiet the PA alone gave 0.01%, and with the trim legs'
gate held quiet nothing changed. Raising vhelp_pa by 0.15 V, so the helper
never nears saturation, changed nothing either.

Widening the mirror lowers Vdsat. On the same deck, with the PMOS diode,
every arm source and cascode and the trim's unit source scaled alike, the
full-scale figure at slow and fast was:

=============  ===========  ===========
Mirror width   slow (%)     fast (%)
=============  ===========  ===========
1 (100 um)     0.162        0.102
1.2 (120 um)   0.118        0.108
1.5 (150 um)   0.086        0.118
2 (200 um)     0.062        0.134
=============  ===========  ===========

At fast the stiffer mirror raises the figure, so the sizes balance the two
corners: the mirror devices are 120 um, the trim's unit source and cascode
52.8 um and Mcasfeed 4.8 um, which keep every ratio. The ripple bench then
reads 0.155% at slow (0.117% at code zero), 0.169% at fast (0.161%) and
0.060% at tt (0.053%) at full scale (``signoff sim signoff/ondavo.toml
ripple`` at each corner, extracted pa, other blocks schematic, with the
driver and soft start of 7.17). The 0.1% aim is met at tt only. With the
18.5 kohm PA trim unit of section 5.10 the full-scale figures are 0.164% at
slow, 0.169% at fast and 0.061% at tt. With the units and the driver helpers' standing
current of section 5.12 they are 0.177% at slow, 0.169% at fast and 0.063%
at tt.

Rail rejection at fast, budgeted again from the same .ac deck: the PA
devices alone, with their arm lines held quiet, give 0.04% of the 0.10%
(.ac) at code zero, and the arm lines the rest, so nearly all of the figure
now comes through the bias, and none through the helpers' collectors.