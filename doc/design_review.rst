.. ------------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and their cover
.. ------------------------------------------------------------------------------

=============================
Ondavo design review findings
=============================

1 Plan review
=============

The plan was broken by hand calculation before any design work. Each finding
below was fixed in the plan, and the last column names the bench or run that
shows the fix. A run marked as a make target is made outside CI and recorded
in ``runs/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Avalanche in the CB devices at fast, 2.625 V and 125 C with a 1.5 V
       cascode line. M-1 moves by 0.13 to 0.29% with 50 mV of ripple, and the
       CB base current reverses, so a sourcing-only line lets the top pair
       float.
     - high
     - Cascode lines near 1.7 V from the reference, so the internal
       collector-base voltage stays at 0.85 V or less. Each line sources and
       sinks at least 0.5 mA and shows 50 ohm or less at 1 MHz.
     - ``ripple`` bench at every corner (``ic_shift_pct``, ``vcas_ripple_mv``).
       ``quiescent`` prints ``icb_net_ua`` at every corner.
   * - 2
     - Kit HBT area mismatch (10% sigma an instance) gives an arm difference
       near 7% (PA) and 10% (driver) against the 3% limit.
     - high
     - Signed 5-bit arm trim on one line of each stage, code found at 27 C and
       held by the sequencer. Each arm has its own bias line now. The trim
       legs and the search are not built yet, so ``arm_balance`` is pending.
     - ``mismatch`` bench, 20 fixed-seed samples. It prints the untrimmed
       imbalance until the trim lands.
   * - 3
     - Gain at slow process and 125 C, with the loss of match_mid, was
       underbudgeted by more than 1.5 dB.
     - high
     - Typical gain target of 19 dB, network loss budgeted from loaded Q / 15.
     - ``sparam`` bench at every corner. Slow process at 125 C and 2.375 V is
       a crossing (case 2.4 below).
   * - 4
     - The gated reference current had nowhere to go. The pin climbed towards
       drain breakdown and the host kept sourcing 99 uA.
     - high
     - Host modelled as a cascoded sg13_hv PMOS mirror that collapses at
       compliance. MOS diode reference input, gate switch on the ground side.
     - ``powerdown`` rows ``powerdown_current`` and ``powerdown_iref_current``
       at 125 C, ``quiescent`` row ``iref_pin`` at every corner.
   * - 5
     - No bench saw the CB decoupling inductance, which resonates inside the
       1 to 200 GHz sweep.
     - high
     - CB bases strapped across the arms, decap split into plates, each with
       its estimated plate inductance in every bench.
     - ``sparam`` rows ``stability`` and ``stability_common_mode`` at every
       corner. ``make decap`` repeats sparam with the inductance at zero and
       twice its value at tt, slow and fast (``runs/decap.txt``).
   * - 6
     - Open-base HBTs in power-down (beta helpers and followers) break down
       above 1.6 V.
     - high
     - Clamps ground the reference node and every follower base as well as
       every bias line.
     - ``make powerdown-states`` at fast and slow, all four enable states
       (``runs/powerdown_states_fast.txt``, ``runs/powerdown_states_slow.txt``).
   * - 7
     - ready rose at E11, 110 ns after enable, past the 100 ns wake-up limit.
     - low
     - ready follows en_cas by 6 clocks (E9).
     - ``wakeup`` rows ``ready_time`` and ``ready_settled`` at every corner.

2 Second review
===============

A second reading of the plan found the cases below. Each is kept in this
table with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - No pin shows the arm currents, so a trim code cannot be found on a real
       part.
     - high
     - Pins sense_drv_p, sense_drv_n, sense_pa_p and sense_pa_n show the drop
       across each arm's own feed resistor in match_mid and match_out through
       1 kohm. The trim search reads only these pins and vcc.
     - ``mismatch`` command bench, row ``arm_balance``.
   * - 2.2
     - Differential k cannot see the strapped CB base decap, so common-mode
       instability and the planted decap fault pass unseen.
     - high
     - Gating row on common-mode k from 1 to 200 GHz. The planted decap fault
       (fF for pF) moves neither k in this design, because the 18 ohm strap
       feed damps the common mode once the decap is gone, so it stays listed.
     - ``stability_common_mode`` row at every corner. Pending
       (``fault_cb_decap_units``).
   * - 2.3
     - No row holds the specification with the extracted PA in the amplifier.
     - high
     - pa is drawn (``layout/pa.tcl``). signoff/ondavo.toml names its layout,
       so every row of the macro simulates the extracted pa.
     - Every row of ``signoff/ondavo.toml``, and ``signoff/pa.toml``.
   * - 2.4
     - Slow process at 125 C and 2.375 V, the plan's own worst gain corner, is
       never simulated.
     - medium
     - Crossing of sparam, power and system at slow process, 125 C and 2.375 V,
       kept with the same limits.
     - Rows ``gain_slow_hot``, ``op1db_slow_hot``, ``pae_slow_hot`` and
       ``function_slow_hot``. ``make crossings`` records the shortest benches
       there (``runs/crossings.txt``).
   * - 2.5
     - The driver's trim range covers 1.5 sigma, so 20 samples rarely all pass.
     - medium
     - Driver step about 2.6% at code 1, range 44%, PA step about 2.6%,
       range 38% (rows 12.2 to 12.4), five bits kept.
     - ``mismatch`` command bench, 20 samples, row ``arm_balance``.
   * - 2.6
     - A trim code found at 27 C is never tested at -40 or 125 C.
     - medium
     - Search the code at 27 C, then hold code and mismatch draw at -40, 27
       and 125 C.
     - ``mismatch`` prints the worst of the three temperatures.

3 Review of the first cut
=========================

The first cut was read as a design review reads a circuit, with short runs of
its benches. Each finding and what the project did about it follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8.1
     - Differential stability rested on an ideal strap of the CB bases. 2 pH
       between a CB base and the strap gave differential k of -7.2.
     - high
     - Each arm's CB base is its own net with cap_rfcmim plates and a
       parallel series-RC damping branch. The strap between the arms and the
       plate ground vias are estimates at the ondavo level, scaled together by
       ``est_scale``.
     - Rows ``stability`` and ``stability_common_mode``, and the project's rows
       ``stability_doubled`` and ``stability_common_mode_doubled`` at every
       corner. ``make decap`` (``runs/decap.txt``).
   * - 8.2
     - Ideal inductors inside pa and driver.
     - high
     - Plate inductance comes from the kit's cap_rfcmim model, and no ideal
       element is left in a leaf cell.
     - LVS of pa in ``signoff/pa.toml``.
   * - 8.3
     - 5 pF on the host's reference line broke wake-up (105.2 ns).
     - high
     - Every bench's host carries 1 pF on the line. ``make iref-line`` finds the
       largest line capacitance that still meets wake-up: 2 pF at every
       corner (design notes 7.7).
     - Rows ``wakeup`` and ``ready_settled``. ``runs/iref_line.txt``.
   * - 8.4
     - Ripple at fast was 0.1925%, mostly in phase and from the bias.
     - medium
     - Design note 4.5 finds the in-phase source (the mirror feed cascode
       and the helper base current reversed at 125 C). It is not removed,
       and 0.186% at fast stays above the 0.1% aim in signoff/pending.
     - Row ``ripple`` at every corner. ``make ripple-sweep``
       (``runs/ripple_sweep.txt``).
   * - 8.5
     - Wake-up settling and rail rejection rest on one thermal pole with no
       coupling between devices.
     - medium
     - The assumption is stated in design notes 2.5 and 2.6. The PA's
       reference devices sit in pa beside the arms.
     - Not covered by a simulation. The kit has no other thermal model.
   * - 8.6
     - The PA's reference devices sat in bias, R_B and the reference base
       resistor differed in head resistance, and the two CE devices of an arm
       were not placed.
     - medium
     - Reference devices in pa, R_B as 8 rppd units in parallel and the
       reference base resistor as 9 of the same units in series, CE devices
       of an arm side by side in the layout.
     - ``arm_balance``, ``ripple`` and ``wakeup`` with the extracted pa.
   * - 8.7
     - The trim pins reached nothing and the arms differed by up to 24.9%.
     - medium
     - Trim legs in the cell trim, sense pins, and a trim search that reads
       only the pins.
     - ``mismatch`` command bench, 20 samples, row ``arm_balance``.
   * - 8.8
     - The jmax warnings were read as RF peaks, and the RF current of the
       decap branches was unchecked.
     - low
     - Design note 1.5 is corrected in note 4.6, with the RF RMS currents
       against the kit's rule. The damping resistors and the PA feed were
       widened.
     - The power bench prints the branch currents. Design notes 4.6 and 7.5.

4 Review of the changed plan
============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9.1
     - A series resistor in the CB base turns into a collector reactance and
       does not cure base inductance.
     - high
     - No series resistor in the base path. The network stays capacitive
       through the band and is damped by a parallel series-RC branch.
     - ``stability_doubled`` and ``stability_common_mode_doubled`` at every
       corner, and ``make decap`` with the matching inductors' resistance at
       its DC estimate.
   * - 9.2
     - A strap drawn inside pa is lost in its extraction, and a fault planted
       in pa's schematic never reaches the extracted netlist.
     - high
     - pa brings cb_p, cb_n and plate_gnd out as pins and draws no strap. The
       first circuit fault is placed outside pa. No slip of the driver's CB
       base network brings k below 1, so it is a slip of the driver's bias
       loop (design notes 7.13).
     - LVS of pa, the fault records ``runs/fault_driver_cb_damping.txt`` and
       ``runs/fault_driver_cb_slips.txt``, and the fault
       ``bias_miller_small`` on ``bias_loop_stability``.
   * - 9.3
     - No row guarded the CB decap or the common mode.
     - medium
     - Row ``stability_common_mode`` at every corner, and the doubled rows.
     - As in the fix.
   * - 9.4
     - A 125 C worst case outside CI.
     - medium
     - Rows at slow process, 125 C and 2.375 V were already held.
     - ``gain_slow_hot``, ``op1db_slow_hot``, ``pae_slow_hot``,
       ``function_slow_hot``.
   * - 9.5
     - A trim search by successive approximation would cost 40 to 80 CPU
       minutes.
     - medium
     - Each run is an operating point in one ngspice session a sample, so
       halving takes seven runs, about 10 to 25 s of CPU a sample.
     - ``mismatch`` command bench.

5 Found while building
======================

Numbered by this section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - The beta-helper loops of the arm lines had 34 degrees (driver) and 25
       degrees (PA) of phase margin at fast, against 45.
     - high
     - A Miller capacitor from each reference HBT's collector to its base.
     - Row ``bias_loop_stability`` (``loopgain`` command bench) at every
       corner.
   * - 5.2
     - Fast HBTs and passives with slow MOS at -40 C gave differential k of
       -1.48 on the first cut.
     - high
     - Rerun on the redesigned CB network in ``make crossings``.
     - ``runs/crossings.txt``.
   * - 5.3
     - With the drawn pa, OP1dB is 5.71 dBm at slow and 3.39 dBm at slow
       process and 125 C, against 7, and peak PAE at that crossing 5.09%
       against 8 (power bench in the clean-clone CI run, extracted pa, other
       blocks schematic).
     - high
     - match_out retuned on the extracted pa: a 40 pH feed and 84 fF series
       capacitor (design notes 7.11). OP1dB is 10.15, 8.83 and 10.71 dBm at
       tt, slow and fast and peak PAE 11.07% at the crossing (``signoff sim
       signoff/ondavo.toml power``, extracted pa, other blocks schematic). OP1dB at the
       crossing stayed at 6.94 dBm after three recorded attempts (design
       notes 7.12) and was met by the driver of two pairs (design notes
       7.17, finding 6.2).
     - Rows ``op1db``, ``psat``, ``pae_slow_hot`` and ``op1db_slow_hot``.
   * - 5.4
     - The loopgain bench took cascode lines of 1.97 to 1.99 V at 125 C for a
       bias that had not started, and stopped at two crossings (``make
       crossings``, extracted pa, other blocks schematic).
     - low
     - Start window of 1.5 to 2.1 V (design notes 7.10).
     - ``make crossings``.

6 Review of the drawn macro
===========================

Numbered as in the project's plan review of the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10.1
     - The CE emitter return had no inductance. 18 pH an arm took the gain
       at 79 GHz and tt from 29.4 to 17.3 dB.
     - high
     - pa brings each arm's CE emitters out as a pin and draws no bus; the
       bus and via field are estimates in spice/ondavo.spice under
       est_scale, 3.35 pH an arm and 0.95 pH for pa, 1.16 and 0.95 pH for
       the driver (design notes 9.1, 7.17). Gain at tt falls from 27.77 to
       25.86 dB with every estimate doubled.
     - Every macro row with the estimates as drawn, the doubled-k rows, and
       ``make decap`` (runs/decap.txt) with gain and OP1dB at slow process
       and 125 C doubled.
   * - 10.2
     - The cascode lines rose with temperature and starved the driver when
       hot; the driver (3.1 mA an arm) compressed with the PA at slow
       process and 125 C, 0.29 dB of staged margin.
     - high
     - Lines on a VBE multiplier with a PMOS shunt (design notes 10); the
       driver of two Nx=3 pairs an arm at 6 mA, match_in and match_mid
       tuned again (design notes 7.17). Design note 7.12 corrected.
     - Rows ``cb_headroom_slow_hot``, ``ce_headroom_slow_hot``,
       ``staged_compression``, ``staged_compression_slow_hot``,
       ``op1db_slow_hot``, ``vcb``; ``make op1db-band``
       (runs/op1db_band.txt).
   * - 10.3
     - The ripple row held only at trim code zero: 0.268% and 0.278% at
       fast with PA codes +13 and +15.
     - high
     - Trim unit current through a cascode (design notes 10.5); PA beta
       helpers' collectors on their own regulated line vhelp_pa (10.7); the
       mirror sources widened for headroom at ss, -40 C (10.8). The bench
       reports the worse of code zero and both stages at code 15.
     - Row ``ripple`` at every corner, ``make ripple-sweep``
       (runs/ripple_sweep.txt).
   * - 10.4
     - The load pull and the collector-base check no longer describe the
       shipped match.
     - medium
     - Not built: the load pull was not run again on the extracted pa, and
       no load-mismatch run exists.
     - Listed in signoff/pending (``review_load_pull``).
   * - 10.5
     - A planted case that no row catches was dropped.
     - medium
     - tests/faults/driver_cb_damping.patch and
       tests/faults/driver_ce_nx2.patch are kept, each listed as a miss
       with its figures (design notes 7.13, 7.17).
     - The pending list that CI prints.

7 Review of the changed plan, second reading
============================================

Numbered as in the project's second plan review of the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11.1
     - A rest headroom of 0.5 V on the CB and 0.3 V on the CE does not fit
       the rail at slow process, 125 C and 2.375 V.
     - high
     - Aim of 0.3 V on every CB and 0.2 V on every CE there.
     - Rows ``cb_headroom_slow_hot`` and ``ce_headroom_slow_hot``
       (quiescent bench).
   * - 11.2
     - 3 pH an arm is out of reach with the arms side by side.
     - high
     - pa redrawn with each arm's CE devices stacked on the centre line
       (design notes 9.1). The centroids lie 20.35 um apart, not 17, and the
       sheets give 3.35 pH an arm, not near 2 (design notes 9.4).
     - ``gain`` with the estimates as drawn and doubled; the aim is listed
       in signoff/pending (``margin_emitter_return``).
   * - 11.3
     - A reference-fed line has a narrow window between headroom and
       avalanche.
     - high
     - Line drop on a VBE multiplier with rsil over rsil and rppd (design
       notes 10); spread 155 mV over process against the aim of about
       0.1 V (10.6). Rail rejection budgeted again (10).
     - Rows ``cb_headroom_slow_hot``, ``vcb`` and ``ripple``; the spread
       aim is listed in signoff/pending (``margin_cascode_line``).
   * - 11.4
     - CI time.
     - medium
     - Two ripple cases as alter runs in one deck; staged compression at
       the crossing read from the power run already made there; the kept
       misses are listed and not run.
     - CI run time, printed by .ci/run.
   * - 11.5
     - Split emitter pins short through the substrate ties.
     - medium
     - Ties, clamps and reference resistors on pa's own gnd rail, off both
       emitter sheets (design notes 9.5).
     - pa LVS (``signoff run signoff/pa.toml``) and ``gain`` falling with
       est_scale=2.

8 Review of the trim over process
=================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12.1
     - A code read from the tt curve misses on ss and ff parts, whose step
       differs from tt.
     - high
     - Search by halving on the reading's sign.
     - Rows ``arm_balance`` and ``arm_balance_at_trim`` at tt, slow and fast.
   * - 12.2
     - The PA's code 15 moves an ss part 15.05%, so ss parts beyond it keep
       up to 6.45%.
     - high
     - PA trim unit of 18.5 kohm, 19.72% on ss (since replaced, row 12.3).
     - Rows ``arm_balance_slow_wide`` and ``arm_balance_at_trim_slow_wide``,
       500 samples at slow.
   * - 12.3
     - Three ss parts beyond the driver's 19.85% keep up to 6.96% at slow
       (design notes 5.12).
     - high
     - Driver helper standing current, rhigh and rppd legs, ss ranges 31.8%
       and 26.6% (since retuned, row 12.4).
     - Rows ``arm_balance_slow_wide`` and ``arm_balance_at_trim_slow_wide``,
       500 samples at slow.
   * - 12.4
     - ff parts at driver codes 6 to 10 drift past 3% at the fast corner
       (design notes 5.13).
     - high
     - Wider legs, 100 uA in the driver helpers.
     - Rows ``arm_balance_fast_wide`` and ``arm_balance_at_trim_fast_wide``,
       100 samples at fast.
