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
     - Sense taps across a small resistor in each arm's vcc feed, read by the
       trim search instead of simulator currents. Not built yet.
     - Pending (``arm_sense``).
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
     - A configuration that simulates the extracted pa inside ondavo at every
       corner, with every row. Layout is not built yet.
     - Pending (``pa_layout``, ``extracted_rows``).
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
     - Driver step about 2% (range 30%) and PA step about 1.5% (range 22%),
       five bits kept.
     - Pending with the trim (``arm_trim``).
   * - 2.6
     - A trim code found at 27 C is never tested at -40 or 125 C.
     - medium
     - Search the code at 27 C, then hold code and mismatch draw at each
       corner's own temperature and supply.
     - Pending with the trim (``arm_trim``).
