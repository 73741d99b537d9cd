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

An sg13_hv PMOS on mirror_gate (40/0.5 um) draws 100 uA from the reference,
and a little more because of its larger Vds, into an sg13_lv NMOS diode (36/1 um) over a 2.5 kohm rsil resistor.
Every leg is an sg13_lv NMOS on that gate (3 um wide a unit, 1 um long) over
an rhigh resistor, with the bit switch and the sign switch below it (4 um a
unit, 0.13 um long). Each stage has its own legs for either arm, four a side,
weighted 1, 2, 4 and 8 in width. The unit rhigh is 1 um wide, 15.5 um long for
the driver (21 kohm) and 19 um long for the PA (26 kohm). One inverter on vddl
gives the sign's complement to the p legs.

The leg current follows the ratio of the diode's rsil to the leg's rhigh,
which is 0.68 of its 27 C value at -40 C and 1.64 at 125 C. The trim of an arm
per unit of line drop falls with temperature much faster than its area
mismatch does (section 5.5), and this ratio makes up most of the difference,
so a code found at 27 C still holds when hot or cold. In power-down mirror_gate
sits at vcc, no current reaches the diode, and the legs draw nothing whatever
the pins hold. No leg sees more than the arm line voltage, about 1.0 V when
cold.

5.2 Step and range
------------------

The reading change of each code on a nominal part is given below, in percent of
the stage's mean arm current, as the change of the sense pin imbalance. It
comes from the curve run of the trim bench, made in the folder of
``signoff sim signoff/ondavo.toml mismatch --corner tt --samples 0`` with
``tclsh tcl/mismatch.tcl curve`` (section 5.4).

.. list-table::
   :header-rows: 1

   * - Stage
     - Code
     - -40 C (%)
     - 27 C (%)
     - 125 C (%)
   * - Driver
     - 1
     - 4.09
     - 2.98
     - 2.16
   * - Driver
     - 4
     - 11.16
     - 9.18
     - 7.46
   * - Driver
     - 15
     - 31.69
     - 28.12
     - 24.89
   * - PA
     - 1
     - 2.00
     - 1.56
     - 1.31
   * - PA
     - 4
     - 7.35
     - 6.17
     - 5.36
   * - PA
     - 15
     - 24.50
     - 21.97
     - 20.07

The steps shrink as the code grows. Part of each line's source resistance is
the beta helper's emitter resistance, which falls as the legs draw more from
it, and the driver's helper emitter moves about three times as much as the
PA's for the same current. The trim bench therefore holds the 27 C column as its
known curve and interpolates between its points.

5.3 Sense pins
--------------

Each arm is fed from vcc through its own rsil feed resistor, 27.8 ohm in
match_mid and 4.8 ohm in match_out. The pair replaces the former centre-tap
resistor (13.9 and 2.4 ohm), so the DC drop at the collector and the common-mode
damping are unchanged. A 1 pF cap_cmim across the two feed nodes closes the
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
     - 3.13
     - 59.8
     - 86.8
     - 126.0
   * - sense_drv_n
     - 3.13
     - 59.8
     - 86.8
     - 126.0
   * - sense_pa_p
     - 16.45
     - 54.7
     - 79.4
     - 116.3
   * - sense_pa_n
     - 16.45
     - 54.7
     - 79.4
     - 116.4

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

``tcl/mismatch.tcl`` is the command bench of the arm_balance row. It writes
one deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST and drives ngspice in pipe
mode, so the whole search runs in one session and keeps the sample's mismatch
draw through every alterparam and reset. Each run is a no-RF wake-up of 250 ns
(rail ramp of 20 ns, en_bias at 30 ns, en_cas at 50 ns, step of 0.2 ns),
averaged from 200 to 250 ns. A sample takes five such runs, and about 64 s
of CPU, in the steps below.

1. Code 0 at 27 C. Only the vcc pin and the four sense pins are read.
2. Each stage's code is the one whose known change brings that reading
   nearest zero (``trim::code_for``).
3. The codes are applied and the pins read again. The known curve is scaled
   by the change the code really made, and the code moves one step either way
   if that lands nearer zero (``trim::confirm``).
4. The codes are held at -40, 27 and 125 C, and the true imbalance of each
   stage is taken from the feed inductor currents.
5. arm_imbalance_pct is the worst stage and temperature. untrimmed_pct is the
   worst stage at code 0 and 27 C, and code_drv and code_pa are the signed
   codes.

The procedures are in ``tcl/trim.tcl`` and their known answers in
``tests/test_trim.tcl``. With ``curve`` as its argument the bench measures the
known curve and the sense drops of section 5.2 and 5.3 instead. It is run by
hand from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set to the files and folder of a ``--samples 0`` run, and
SPICE_USERINIT_DIR set to ``build/signoff/ondavo.sim.mismatch/spice``.

The 20 samples of ``signoff sim signoff/ondavo.toml mismatch --corner tt``
are given below. Every sample holds the 3% limit, and the worst is 1.57%
(sample 7).

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed (%)
     - Driver reading (%)
     - Driver code
     - PA reading (%)
     - PA code
     - Driver trimmed, -40/27/125 C (%)
     - PA trimmed, -40/27/125 C (%)
     - Worst trimmed (%)
   * - 1
     - 7.56
     - -0.13
     - 0
     - -7.45
     - -5
     - -0.20 / -0.38 / -0.58
     - 0.42 / -0.12 / -0.31
     - 0.58
   * - 2
     - 11.78
     - 8.07
     - 3
     - -11.71
     - -8
     - 0.06 / 0.67 / 1.05
     - -1.06 / -0.41 / 0.48
     - 1.06
   * - 3
     - 5.63
     - -5.70
     - -2
     - -1.06
     - -1
     - 0.47 / -0.08 / -0.33
     - 0.56 / 0.42 / 0.47
     - 0.56
   * - 4
     - 10.34
     - 7.53
     - 3
     - 10.53
     - 7
     - -0.42 / 0.43 / 0.99
     - -0.06 / 0.23 / 0.01
     - 0.99
   * - 5
     - 27.00
     - -27.11
     - -14
     - -2.79
     - -2
     - 0.35 / 0.38 / 0.35
     - 1.56 / 0.38 / -0.30
     - 1.56
   * - 6
     - 23.87
     - -23.75
     - -13
     - 1.77
     - 1
     - -0.91 / -0.45 / 0.12
     - -0.42 / 0.02 / 0.26
     - 0.91
   * - 7
     - 11.51
     - -1.47
     - 0
     - -11.42
     - -8
     - -1.57 / -1.43 / -1.21
     - 0.36 / 0.07 / 0.08
     - 1.57
   * - 8
     - 14.39
     - 14.18
     - 7
     - 9.02
     - 6
     - -0.03 / 0.31 / 0.51
     - 0.70 / 0.20 / -0.50
     - 0.70
   * - 9
     - 10.49
     - -10.46
     - -5
     - 6.33
     - 4
     - -0.41 / -0.53 / -0.52
     - 0.17 / 0.49 / 0.65
     - 0.65
   * - 10
     - 1.54
     - 0.30
     - 0
     - 1.56
     - 1
     - 0.36 / 0.22 / 0.07
     - 0.27 / -0.07 / -0.60
     - 0.60
   * - 11
     - 2.48
     - 2.52
     - 1
     - 0.15
     - 0
     - -0.71 / -0.42 / -0.23
     - 0.85 / 0.21 / -0.31
     - 0.85
   * - 12
     - 4.17
     - -3.92
     - -1
     - -2.53
     - -2
     - -0.54 / -1.15 / -1.38
     - 0.58 / 0.32 / 0.32
     - 1.38
   * - 13
     - 4.19
     - -3.44
     - -1
     - 4.21
     - 3
     - 0.52 / -0.43 / -1.03
     - 0.35 / -0.20 / -0.92
     - 1.03
   * - 14
     - 17.18
     - -10.79
     - -5
     - 17.34
     - 13
     - 1.27 / 0.68 / 0.24
     - -0.67 / -0.76 / -1.28
     - 1.28
   * - 15
     - 22.91
     - 23.07
     - 11
     - 15.51
     - 11
     - 0.08 / 0.57 / 0.75
     - 0.18 / 0.01 / -0.56
     - 0.75
   * - 16
     - 0.80
     - 0.75
     - 0
     - 0.63
     - 0
     - 0.71 / 0.80 / 0.78
     - 0.31 / 0.64 / 0.82
     - 0.82
   * - 17
     - 18.71
     - 18.50
     - 9
     - -2.78
     - -2
     - 0.35 / 0.45 / 0.50
     - 0.16 / 0.11 / 0.23
     - 0.50
   * - 18
     - 19.21
     - 10.82
     - 5
     - -19.20
     - -14
     - -1.45 / -0.67 / -0.12
     - -1.20 / -0.58 / 0.26
     - 1.45
   * - 19
     - 8.65
     - 6.17
     - 3
     - -8.57
     - -6
     - -1.14 / -0.72 / -0.34
     - 0.31 / 0.17 / 0.39
     - 1.14
   * - 20
     - 3.07
     - -3.08
     - -1
     - 0.23
     - 0
     - 0.85 / 0.13 / -0.27
     - -0.12 / 0.23 / 0.48
     - 0.85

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
uses a known curve instead of one step.

5.7 Unit leg off its weight
---------------------------

In the first run of 20 samples, with the summed legs of section 5.6, sample
18 derived code 1 for the driver from a reading of 2.41%, and the confirming
reading was -1.01%, so that code had moved the reading by 3.42% against the
known 2%. The confirm step moved back to code 0 and left 3.01% at -40 C. The
confirm step now scales the known curve by the change the code really made
before it decides.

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
