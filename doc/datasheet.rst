.. ------------------------------------------------------------------------------
.. datasheet.rst    Ondavo 76 to 81 GHz PA driver datasheet
.. ------------------------------------------------------------------------------

================
Ondavo datasheet
================

1 Description
=============

Ondavo is a differential power-amplifier driver macro on IHP SG13G2 for the
transmitter of an automotive FMCW radar from 76 to 81 GHz. Two npn13G2
cascode stages, a driver and a PA, amplify a 100 ohm differential input into
a 100 ohm differential load. The PA is sized by its optimum load line and a
transient load pull at compression (doc/loadpull.rst). The driver's output
compression point lies above the PA's input compression point, so the PA
compresses first. The row staged_compression holds that margin at 2 dB or
more at every corner.

A mirror bias network derives every bias voltage from a 100 uA reference
current that the host sources into the macro. Its rail rejection comes from
the cascode and mirror topology, and its RC filters stay short so that the
macro wakes quickly. An sg13_hv clamp network holds every base low and gates
the reference between chirp frames, and two level shifters lift the 1.2 V
enables to the 2.5 V rail that the macro shares with the ramp generator and
the DSP. A power sequencer in synthesisable SystemVerilog stages the bias and
cascode enables from the host clock and raises ready after a counted
interval. Each stage has a signed 5-bit arm trim, whose code is found once
from four sense pins with no RF and held by the sequencer.

The blocks are connected as drawn below.

::

    rfin_p/n ─ match_in ─ driver ─ match_mid ─ pa ─ match_out ─ rfout_p/n
                            │  ▲       │         │  ▲    │
              vb_drv_p/n    │  │ vcas  sense_drv │  │    sense_pa
                            └──┴──── bias ───────┴──┘
                                      │ ▲
    trim_drv, trim_pa (1.2 V) ─ trim ─┘ │ (sinks from one arm line of each stage)
    iref ─────────────────────────── bias ── clamp (pd, pdcas, reference gate)
    en_bias, en_cas (1.2 V) ─ level_shifter x2 ─ clamp
    clk, rst_n, en ─ sequencer ─ en_bias, en_cas, ready, trim codes

The macro is the SPICE subcircuit ``ondavo`` in spice/ondavo.spice, built
from the cells below.

=============  =============  ==============================================
Cell           View           Contents
=============  =============  ==============================================
driver         xschem         CE and CB npn13G2 pairs, two Nx=3 each per
                              arm, CB base plates and damping branch
pa             xschem, Magic  CE and CB pairs, two Nx=8 each per arm, with
                              the PA's reference HBTs and beta helpers
bias           xschem         Reference input, PMOS mirror outputs, RC
                              filters, cascode line generators
clamp          xschem         Enable buffers, reference gate, clamps on
                              every bias line and follower base
trim           xschem         Signed 5-bit arm trim legs of both stages
level_shifter  xschem         1.2 V to 2.5 V enable shifter, one per enable
match_in       xschem         Input network, lumped inductors and cap_cmim
match_mid      xschem         Interstage network, driver feeds, sense taps
match_out      xschem         Output network, PA feeds, sense taps
inductor       SPICE          L with the series R of a Q of 15 at 79 GHz
ondavo         SPICE          The macro, with estimated wire loads and the
                              CB strap and via inductance estimates
sequencer      SystemVerilog  Enable staging, ready counter, trim hold
=============  =============  ==============================================

2 Pinout
========

2.1 Macro
---------

The ports of ``ondavo`` are listed below in subcircuit order.

================================  =========  ============  ==========================================
Port                              Direction  Level         Function
================================  =========  ============  ==========================================
rfin_p, rfin_n                    in         RF            100 ohm differential input, DC-blocked on
                                                           chip
rfout_p, rfout_n                  out        RF            100 ohm differential output, DC-blocked on
                                                           chip
iref                              in         2.5 V domain  100 uA reference sourced by the host
                                                           (section 5.1)
en_bias, en_cas                   in         1.2 V         Bias and cascode enables from the
                                                           sequencer, active high
trim_drv0 to trim_drv4            in         1.2 V         Signed driver trim, magnitude in bits 0 to
                                                           3, sign in bit 4
trim_pa0 to trim_pa4              in         1.2 V         Signed PA trim, as trim_drv
sense_drv_p, sense_drv_n          out        DC, near vcc  Driver arm feed drop through 1 kohm, read
                                                           with no RF (section 7)
sense_pa_p, sense_pa_n            out        DC, near vcc  PA arm feed drop through 1 kohm, read with
                                                           no RF (section 7)
vcc                               supply     2.5 V         Rail shared with the ramp generator and
                                                           the DSP
vddl                              supply     1.2 V         Logic supply of the level shifters, the
                                                           trim legs and the sequencer
gnd                               ground                   Common ground
================================  =========  ============  ==========================================

2.2 Sequencer
-------------

The sequencer is the module ``sequencer`` in rtl/sequencer.sv, built on
sg13g2_stdcell and supplied from vddl. Its ports are listed below.

=====================  =========  ==================================================
Port                   Direction  Function
=====================  =========  ==================================================
clk                    in         Host clock, 100 MHz
rst_n                  in         Reset, asserted asynchronously and released
                                  synchronously
en                     in         Enable, synchronous to clk
trim_drv_in[4:0]       in         Driver trim code, taken at reset release
trim_pa_in[4:0]        in         PA trim code, taken at reset release
en_bias                out        To the macro's en_bias
en_cas                 out        To the macro's en_cas
ready                  out        PA current settled, a counted interval after
                                  en_cas
trim_drv[4:0]          out        Held driver code, to trim_drv0 to trim_drv4
trim_pa[4:0]           out        Held PA code, to trim_pa0 to trim_pa4
=====================  =========  ==================================================

Its parameters are listed below. Both must be 1 or more.

============  =======  ===============================================
Parameter     Default  Function
============  =======  ===============================================
CAS_DELAY     2        Clocks from en_bias to en_cas
READY_DELAY   6        Clocks from en_cas to ready
============  =======  ===============================================

3 Operating conditions
======================

The macro is specified over the conditions below.

=========================  =====  =======  =====  =======================
Parameter                  Min    Typical  Max    Unit
=========================  =====  =======  =====  =======================
vcc                        2.375  2.5      2.625  V
vddl                       1.08   1.2      1.32   V
Temperature                -40    27       125    C
Reference current (iref)          100             uA
Clock (clk)                       100             MHz
Carrier                    76     79       81     GHz
Source and load                   100             ohm differential
=========================  =====  =======  =====  =======================

.. include:: datasheet_tables.rst
   :start-after: .. <corners>
   :end-before: .. </corners>

.. include:: datasheet_tables.rst
   :start-after: .. <conditions>
   :end-before: .. </conditions>

Each block's shortest bench was also run once outside CI at slow process and
-40 C, at fast process and 125 C with a 2.375 V rail, at slow process and
125 C, and with the passives at the corner opposite to the transistors
(``make crossings``, runs/crossings.txt, design notes 7.10).

4 Electrical characteristics
============================

Every figure in this section comes from ``signoff run`` of
signoff/ondavo.toml and signoff/pa.toml, in the run named in each table's
first sentence. Typical is the tt figure, or the worst mismatch sample at tt.
Worst is the figure nearest the limit over every corner and condition, and
At names where it was met. Source "extracted pa" means the macro with pa
extracted from its layout (capacitance only) and every other block as its
xschem schematic, with the estimated wire loads and inductance estimates of
spice/ondavo.spice. A row marked stretch gates nothing, and a row marked
open stands in signoff/pending (section 11).

The tables and figure captions of this datasheet are written by ``tclsh
tcl/datasheet_tables.tcl SPEC_FOLDER COMMIT DATE`` into
doc/datasheet_tables.rst, and the plots by ``make plots RUN=SPEC_FOLDER``
(tcl/plots.tcl), both from the same run's build/signoff/ondavo/spec.

4.1 Rows of the specification
-----------------------------

.. include:: datasheet_tables.rst
   :start-after: .. <electrical>
   :end-before: .. </electrical>

4.2 Rows of the project
-----------------------

The rows ending in ``_slow_hot`` are the crossing of slow process with 125 C
at 2.375 V, the worst gain case, and the rows ending in ``_doubled`` hold
every inductance estimate at twice its value.

.. include:: datasheet_tables.rst
   :start-after: .. <project>
   :end-before: .. </project>

4.3 Drawn core
--------------

.. include:: datasheet_tables.rst
   :start-after: .. <core>
   :end-before: .. </core>

4.4 Figures at each corner
--------------------------

.. include:: datasheet_tables.rst
   :start-after: .. <corner_figures>
   :end-before: .. </corner_figures>

4.5 Small signal
----------------

The differential gain and input match, and k of both modes, are plotted
below from 1 to 200 GHz, with the band shaded.

.. include:: datasheet_tables.rst
   :start-after: .. <figure_sparam>
   :end-before: .. </figure_sparam>

.. include:: datasheet_tables.rst
   :start-after: .. <figure_stability>
   :end-before: .. </figure_stability>

4.6 Large signal
----------------

The power bench steps a 79 GHz tone through 7 levels of available power
(-40 and -25 dBm, 4 dB apart from -21 to -9 dBm, then -3 dBm) and measures
each over its last 80 periods. OP1dB is read through three-point
interpolation of the gain. Psat is the output at the top drive level,
-3 dBm available. PAE counts the driver and bias power. The curves of slow
process at 125 C belong to the ``_slow_hot`` rows. The same run probes the
PA input, and staged_compression_slow_hot reads the driver's 1 dB point
above the PA's there; where the driver stays within 1 dB over every level,
the figure is its lower bound, with the top level standing in for the
driver's point (staged_margin_bound 1).

.. include:: datasheet_tables.rst
   :start-after: .. <figure_power>
   :end-before: .. </figure_power>

4.7 Rail rejection
------------------

The ripple row applies a 50 mV peak ripple at 1 MHz to vcc, with the trim at
code zero and with both stages at code 15, and reads the worse case. The
sweep below (runs/ripple_sweep.txt) shows both cases from 10 kHz to 10 MHz.
Note that the ripple figures rest on the kit's
one-pole thermal model of the npn13G2, with no coupling between devices, so
the arms' self-heating follows the ripple in full (design notes 2.5).

.. include:: datasheet_tables.rst
   :start-after: .. <figure_ripple>
   :end-before: .. </figure_ripple>

5 Host requirements
===================

5.1 Reference current
---------------------

The host must source 100 uA into iref from a source on vcc. Every bench
models the host as a high-swing cascoded sg13_hv PMOS mirror on vcc (the
subcircuit ``host_iref`` in benches/host.spice), and the requirements below
are those that this source meets.

* Compliance. The source must hold its current while the pin sits at up to
  1.3 V, the limit of the iref_pin row. The pin voltage at each corner is
  listed in the table below.
* Output resistance. The rail rejection budget assumes at least 10 Mohm from
  vcc to the pin. The bench's mirror shows about 33 Mohm up to 1.7 V on the
  pin (design notes 2.9, schematic).
* Power-down. The macro opens its reference gate in power-down, and the pin
  then rises towards vcc. The source must collapse there, as a mirror that
  leaves saturation does, and must never force current into the open pin,
  because an ideal source would drive it towards the drain breakdown of the
  sg13_hv devices near 10 V. The rows powerdown_iref_current and
  powerdown_current count what still flows.
* Line capacitance. The host's line to the pin is charged to the resting pin
  voltage in power-down and is dumped into the mirror at wake-up, so it
  delays the wake-up. Every bench carries 1 pF.

.. include:: datasheet_tables.rst
   :start-after: .. <host>
   :end-before: .. </host>

.. include:: datasheet_tables.rst
   :start-after: .. <iref_line>
   :end-before: .. </iref_line>

5.2 Enables, reset and clock
----------------------------

The sequencer runs from a 100 MHz host clock on vddl. en must be synchronous
to clk. rst_n may be asserted and released at any time, because a two-stage
synchronizer releases the enable logic. The trim codes at trim_drv_in and trim_pa_in must be
stable from before rst_n is released until the second rising edge after it,
because the sequencer loads them on both of those edges and holds them from
then on. The benches drive clk, rst_n and en through kit buffers
(sg13g2_buf_2) on vddl.

en_bias and en_cas reach the macro at 1.2 V and are lifted to the rail by the
level shifters, which take under 1 ns at the slow corner (design notes 3.4,
schematic). When vddl is absent the level shifters hold both enables low, so
the macro stays powered down whatever vcc does. The rail may ramp from 0 V
with both enables low, and every clamp holds from the start of the ramp
(``powerdown`` bench).

6 Power-down and wake-up
========================

6.1 Enable states
-----------------

The clamp network derives two power-down lines from the enables, pd (not
en_bias) and pdcas (not both en_bias and en_cas). The states are listed below.
Every combination is safe, so a logic fault cannot damage the macro.

========  =======  ==========================================================
en_bias   en_cas   Macro state
========  =======  ==========================================================
0         0        Power-down. The reference gate is open, and every bias
                   line, CE base, CB base, reference node and follower base
                   is grounded through sg13_hv NMOS clamps. No npn13G2 with
                   more than 1.6 V across it is left with an open base.
0         1        As 0 0, because pdcas stays high without en_bias.
1         0        Bias lines settle while the CB bases stay clamped, so the
                   CE devices saturate and only their base and bias
                   currents flow.
1         1        Amplifying.
========  =======  ==========================================================

The records of ``make powerdown-states`` run the powerdown bench in all four
states at the fast and slow corners and print every HBT's collector-emitter
voltage and base current. Their totals are listed below.

.. include:: datasheet_tables.rst
   :start-after: .. <states>
   :end-before: .. </states>

The power-down rows count the current into vcc, the iref pin and vddl at
125 C. Note that every simulation places a 10 Gohm shunt from each node to
ground to find its operating point (design notes 7.2), and the power-down
figures count that leakage, which the silicon does not have.

6.2 Wake-up sequence
--------------------

Wake-up is counted in clocks from E0, the first rising edge of clk that
samples en high. The sequence with the default parameters is listed below.

==========  ===================  =============================================
Edge        Output               Macro
==========  ===================  =============================================
E0          en_bias rises        pd falls after the level shifter and clamp
                                 buffers, and the bias lines settle
E2          en_cas rises         pdcas falls and the CB bases charge
E8          ready rises          The row ready_settled holds the PA current
                                 error at this edge
==========  ===================  =============================================

A host that launches en just after a clock edge sees ready about 90 ns later,
because E0 is the next edge. The rows wakeup, ready_time and ready_settled
hold the settling time, the time from en to ready and the PA current error
at the ready edge (section 4). On disable, ready and en_cas fall at the first
edge that samples en low and en_bias one clock later, so the cascodes are
clamped before the bias lines.

.. include:: datasheet_tables.rst
   :start-after: .. <figure_wakeup>
   :end-before: .. </figure_wakeup>

Note that the settling after en_cas rests on the kit's one-pole thermal
model (5.4 ns for an Nx=8 device), in which self-heating raises the PA
current by about 8% at tt. A slower thermal path in the silicon that carried
more than a sixth of that rise would break the 2% figure at the ready edge,
which no simulation here can show (design notes 2.6, schematic).

7 Arm trim
==========

The kit draws each npn13G2 instance's area with a 10% sigma, so the two arms
of a stage differ by several percent untrimmed. Each stage has a signed 5-bit
trim that sinks a binary-weighted current from one arm's bias line. A
positive code lowers the p arm and a negative code the n arm. The magnitude
goes on bits 0 to 3 and the sign on bit 4 (1 for the n arm).

Each arm is fed from vcc through its own rsil feed resistor (13.9 ohm in
match_mid for the driver, 4.8 ohm in match_out for the PA), and each feed
node reaches its sense pin through 1 kohm. The drop of an arm is vcc less its
sense pin, and the reading of a stage is the difference of its two drops
over their mean, in percent, positive when the p arm carries more. A 10 Mohm
meter reads both pins of a stage 0.25 mV low, which cancels in the reading.

The reading falls as the code rises, in steps within 15% of their mean at
27 C on every process.
``make trim-curve`` runs ``tclsh tcl/mismatch.tcl curve`` in the folder of
``signoff sim signoff/ondavo.toml mismatch --samples 0`` on the process of tt,
slow and fast with the rail at 2.5 V, and the tt curve is given below.

.. include:: datasheet_tables.rst
   :start-after: .. <trim_curve>
   :end-before: .. </trim_curve>

The step follows the arms' beta. A code drops the line by the same few
millivolts on every process, but the arm's current per millivolt falls with
its base current drop, which grows as beta falls. An ss part with wcs passives
and HBT has about 0.71 of the tt range, and an ff part with bcs passives and
HBT 1.38 (driver) to 1.40 (PA) of it. The untrimmed spread moves less: on ss
the reading at code zero has a sigma of 7.23% for the driver and 7.24% for
the PA (samples 1 to 800), and the PA's has 8.3% on tt and 10.1% on ff
(samples 1 to 240, on the circuit of commit 1b99b7d), each from zero-code
readings at 27 C and 2.5 V by hand, extracted pa, other blocks schematic. So
the code that balances a part depends on its process.

.. include:: datasheet_tables.rst
   :start-after: .. <trim_process>
   :end-before: .. </trim_process>

The code of each stage is therefore found by halving on the sign of the
reading, which needs no knowledge of the step. It is found once, at 27 C
with vcc at 2.5 V and vddl at 1.2 V, in the steps below.

1. With no RF and the macro enabled, hold for each stage a bracket of codes
   from -16 to 16. The low end of a bracket stands for a reading above zero,
   and the high end for a reading at or below zero.
2. Load the middle code of each bracket, rounded down, and read vcc and the
   four sense pins. The first middle is code zero. Move the end of each
   bracket whose reading has the same sign to the loaded code.
3. After five readings each bracket holds two neighbouring codes. Keep the
   one read nearer zero. Neither -16 nor 16 is ever kept, so a part outside
   the range stops at full code.
4. Store the codes, and load them into trim_drv_in and trim_pa_in before
   every release of rst_n.

A part whose reading lies within the range of its stage gets its balancing
code, which leaves at most half of that part's own step at the test
condition. A part beyond the range stops at full code and keeps the rest. The
code is held at every temperature and supply.

The leg current follows the ratio of an rsil resistor to a pair of rhigh and
rppd resistors, so it rises with temperature. That rise makes up most of the
fall of the trim's effect with temperature, but not all of it, and not by
the same share on every process. The table below gives the effect of code 8
at each hold condition as a factor of its effect at 27 C and 2.5 V on a
nominal part, beside the same factor of the untrimmed imbalance of the
fixed-seed parts whose stage reads 8% (tt) or 10% (ss and ff) or more at
code zero (hand runs of the mismatch bench's deck, one operating point a
part at each condition, extracted pa, other blocks schematic). A held code
moves its part by the difference of the two factors times the code's effect.

=======  ===============  ============  ============  ============  ============
Process  Hold             Driver code   Driver        PA code 8     PA
                          8             untrimmed                   untrimmed
=======  ===============  ============  ============  ============  ============
ss       -40 C, 2.375 V   1.17          1.20 to 1.23  1.16          1.17 to 1.19
tt       -40 C, 2.5 V     1.13          1.15 to 1.19  1.13          1.13 to 1.16
tt       125 C, 2.5 V     0.87          0.84 to 0.87  0.90          0.86 to 0.88
ff       125 C, 2.625 V   0.86          0.85 to 0.89  0.89          0.89 to 0.92
=======  ===============  ============  ============  ============  ============

The PA's factor moves with its code, on ff from 0.81 at code 1 to 0.92 at
code 15, because the beta helpers of its lines carry no standing current. In
the 620 samples of the sign-off run of commit 3c5ddc0 (500 at slow, 100 at
fast and 20 at tt) the imbalance that a held code leaves rises from the one
at the test condition by 1.37% at the most (slow sample 53, the driver at
code -11). Held at full code on
ss from -40 to 125 C at 2.5 V, the driver of sample 458 (code -15) moves from
its 27 C residual by up to 1.21% and the PA of sample 231 (code 13) by up to
1.29% (hand runs of tcl/mismatch.tcl, extracted pa, other blocks
schematic).

The range is shortest on an ss part, where the full-scale code moves the
driver's reading 31.01% and the PA's 27.26% (make trim-curve), 4.3 and 3.8
sigma of the ss spread, so the PA is the stage whose range limits. Sample 458
of the fixed-seed run at slow reads -30.41% on the driver at code zero,
takes code -15 and keeps 1.72% at the slow corner, and the 500 samples
at slow are the arm_balance_slow_wide and arm_balance_at_trim_slow_wide rows.
An ss part further out than its stage's range keeps what the range leaves.
The steps are largest on an ff part, where the PA's first step is 4.07% and
the driver's steps grow from 3.62% at code 1 to 4.39% at code 12, so a
stored code there can leave half of them. The 100 samples at fast, which
hold ff parts whose driver stores a code of 5 or more, are the
arm_balance_fast_wide and arm_balance_at_trim_fast_wide rows.

The ``mismatch`` bench applies exactly these steps through the pins alone to
20 fixed-seed mismatch samples at each of tt, slow and fast, to 500 at slow
and to 100 at fast,
on the corner's process, passives and HBT. It holds each code at -40, 27 and
125 C at tt, and at the corner's own temperature and supplies at slow and fast. The worst held
imbalance is the arm_balance row, and the worst at the test condition is the
arm_balance_at_trim row, each given at every corner in section 4.4 with the
rows of the 500 samples at slow and the 100 at fast. The
procedures are ``trim::start``, ``trim::probe``, ``trim::narrow`` and
``trim::choose`` in tcl/trim.tcl. In power-down the legs draw nothing,
whatever the trim pins hold.

8 Real-number model
===================

The timed real-number model is the module ``ondavo_model`` in
model/ondavo_model.sv. It covers gain, compression, phase, PAE through the
supply current, supply sensitivity and wake-up, with the parameters of one
corner from an include file. Its ports are listed below.

========  =========  =====  ===================================================
Port      Direction  Type   Function
========  =========  =====  ===================================================
vcc       in         real   Rail voltage (V)
en_bias   in         logic  Bias enable, as the macro's pin
en_cas    in         logic  Cascode enable, as the macro's pin
freq_ghz  in         real   Carrier frequency (GHz)
in_re     in         real   Input wave, real part, in square root of mW into
                            100 ohm differential
in_im     in         real   Input wave, imaginary part
out_re    out        real   Output wave, real part, same unit
out_im    out        real   Output wave, imaginary part
i_pa      out        real   PA collector current (A)
i_vcc     out        real   Rail current (A)
========  =========  =====  ===================================================

Each stage has a gain and phase that vary over the band through their values
at 76, 79 and 81 GHz, followed by a Rapp compression of its output amplitude.
The bias lines follow en_bias, the stage currents follow en_cas after the
level shifter and clamp delay, and the last part of the PA current follows
its self-heating with the thermal time constant. The rail moves the gain and
the stage currents by fitted slopes. The model's time step is 0.1 ns.

The parameters of one corner are the include file ondavo_params.svh, and
model/params/CORNER/ holds the file of each corner. The model bench
(``tclsh tcl/model.tcl``) fits them at each corner from block runs of the
driver and the PA and from a wake-up run of the transistors, writes them into
its run folder, and then compares the model with a chain power sweep. The
model is compiled with Icarus Verilog, with the folder of the chosen corner
on the include path, for example

::

    iverilog -g2012 -I model/params/tt -o build/model.vvp model/ondavo_model.sv TESTBENCH.sv

and prints its parameters and corner at the start of a run. The row
model_agreement (section 4.1) holds the model's OP1dB against a chain power
sweep of the transistors at the same corner within 1 dB. The row
staged_compression holds the driver's output 1 dB point at least 2 dB above
the PA's input 1 dB point, both read at the PA input from the stage sweeps
that the model is fitted to. The stages bench runs those sweeps alone. The
model carries the fundamental tone alone, and has no noise, mismatch,
stability or trim.

Two records outside CI run the model alone, and every figure in them comes
from the model. runs/model_band.txt gives gain, OP1dB, Psat and peak PAE
from 76 to 81 GHz in 1 GHz steps at every corner (``make model-band``), and
runs/model_chirp.txt a 20 us chirp across the band with rail ripple
(``make model-chirp``).

9 Sequencer verification
========================

The sequencer is verified by three command benches of signoff/ondavo.toml,
each held by one row at one corner because no ngspice corner moves them.

* ``seqbench`` compiles rtl/sequencer.sv with the model and the self-checking
  testbench benches/seqbench.sv in Icarus. The testbench checks every enable
  and the ready count after each rising edge, and prints its failures as the
  sequencer_bench row.
* ``seqreset`` runs benches/seqreset.sv, which counts the output bits that
  are unknown after reset, as the sequencer_reset row.
* ``seqflow`` takes the sequencer through the stock OpenROAD flow of the
  kit's platform (flow/seqflow.tcl and flow/config.mk), then times the routed
  design at the slow and fast Liberty corners with a 5% derate. It prints the
  routing violations and the worst setup and hold slack as the rows
  sequencer_route, sequencer_setup and sequencer_hold.

The wakeup and system benches also run the sequencer in ngspice through
d_cosim, clocked by the host with real edges, so the enables and ready of
section 6 come from the RTL itself.

10 Drawn core
=============

pa is drawn by a short Magic Tcl script from the kit's KLayout PCells
(layout/pa.tcl, ``make layout``) and measures 151.4 by 222.4 um (design
notes 6). The two arms mirror about the centre line. Each arm's two CE
devices are stacked along the centre line, with their emitters under one
sheet that faces the other arm's sheet across it, and each CB device stands
beyond its CE device. The reference HBT and beta helper sit in the upper CE
row beside the arm, so they share the arms' temperature, and R_B and the
reference base resistor are one interleaved array of one rppd unit. Each CB
device has its own decoupling plate and damping plate beyond it, fed over a
short riser from its base rail. cb_p, cb_n, cb_lower_p, cb_lower_n,
plate_gnd, plate_gnd_lower, emitter_p and emitter_n are pins, so the strap
between the CB bases, the riser between each arm's upper and lower CB
bases, the plates' ground vias, and the emitter bus between the arms with
its via field are inductance estimates at the ondavo level that survive
extraction (design notes 9). signoff/pa.toml holds the core's
DRC, its LVS and the stability of the extracted stage between its own
networks (section 4.3), and signoff/ondavo.toml names its layout, so every
macro row simulates the extracted pa. The wide-line metal spacings (M1.e,
M1.f, Mn.e and Mn.f), which the kit's KLayout deck does not report between
two wide lines, are checked by Magic's full DRC in ``make layout-spacing``.

.. figure:: plots/pa_layout.png

   Drawn PA core, n arm on the right (layout/pa.tcl, ``make layout-plot``).

11 Open rows
============

.. include:: datasheet_tables.rst
   :start-after: .. <pending>
   :end-before: .. </pending>
