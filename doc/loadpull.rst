.. ------------------------------------------------------------------------------
.. loadpull.rst    PA load line and load pull at compression
.. ------------------------------------------------------------------------------

=================================
Ondavo PA load line and load pull
=================================

1 Load line
===========

The PA is sized by its optimum load line rather than by a conjugate match
(*Sub-Terahertz and RFIC Implementations: DC-300 GHz SOI Switch and Highly
Efficient SiGe BiCMOS PAs*, M.Sc. thesis, section 2.1). The
optimum load is the ratio of the largest voltage swing to the largest current
swing that the device can carry:

.. math::

   R_{opt} = \frac{V_{MAX}}{I_{MAX}}

Each PA arm idles at 16 mA with its collector at the rail. The collector can
fall to about 1.3 V before the CB device saturates under the 1.7 V cascode
line, so VMAX is 1.2 V per side. In class A the current swing equals the
quiescent current, so IMAX is 16 mA. This gives 75 ohm per side, or 150 ohm
collector to collector, and 12.8 dBm of class A output power.

Ropt applies at the intrinsic collector. The pins also carry the output
capacitance of the two CB devices of an arm, about 37 fF (-j54 ohm at
79 GHz). To place 75 ohm behind it, the load at the pins must be
1 / (1/75 - j/54), which is about 25 + j35 ohm per side.

2 Load pull
===========

The load line is checked by a transient load pull of the PA stage alone at
79 GHz (thesis, section 2.4.2). ``benches/loadpull.sp`` drives the ``pa``
cell from a source near the conjugate of its input (4.3 + j11.8 ohm per side)
and sweeps the available power from -16 to +6 dBm in 2 dB steps of 3 ns. Each
level is measured over its last 80 periods. Bias, collector feed and tuner
are ideal in this bench only. An Nx=1 reference at 1 mA with 16 times the arm
base resistor sets 16 mA per arm, as the mirror of the macro does.

``make loadpull`` runs ``tcl/loadpull.tcl``, which sets the load at the
collector pins over a grid of 15 to 70 ohm and 0 to +60 ohm per side. For each
load it finds the 1 dB compression point against the gain of the lowest
level and interpolates PAE there. The full grid is recorded in
``runs/loadpull_tt.txt``. Every load-pull figure comes from that run on the
schematic of the pa cell. The contours are shown below, with the chosen load
marked.

.. image:: plots/loadpull.png
   :width: 100%

The table below lists the points near the optimum at the typical corner
(2.5 V, 27 C). PAE counts the PA collector power only.

.. list-table::
   :header-rows: 1

   * - Load per side (ohm)
     - Gain (dB)
     - OP1dB (dBm)
     - PAE at OP1dB (%)
     - Psat (dBm)
     - Vcb at full drive (V)
   * - 25 + j30
     - 21.0
     - 13.0
     - 21.2
     - 18.2
     - 3.33
   * - 25 + j45
     - 23.2
     - 13.6
     - 25.2
     - 16.7
     - 3.90
   * - 35 + j30
     - 20.6
     - 13.0
     - 20.8
     - 17.9
     - 3.08
   * - 50 + j30
     - 19.7
     - 12.4
     - 18.3
     - 17.2
     - 3.03

The optimum lies between 25 and 35 ohm with +30 to +45 ohm, close to the
load predicted from Ropt. The compressed device draws more than its
quiescent current and its collector rises above the rail, so the measured
output power exceeds the class A estimate.

3 Chosen load
=============

The load with the highest PAE at 1 dB compression is chosen among those whose
largest collector-base voltage at full drive stays at 3.2 V or less. The
margin to the 4.0 V limit of the specification leaves room for the fast
corner, where the rail is 2.625 V. Loads with less resistance or more
reactance give up to 4 points more PAE but reach 3.3 to 3.9 V.

The chosen load is 35 + j30 ohm per side (70 + j60 ohm collector to
collector). ``match_out`` realises it with a 77.5 pH collector feed inductor
and a 67 fF series capacitor into each 50 ohm half of the load. Across 76 to
81 GHz the load at the pins stays between 33 + j31 and 36 + j30 ohm. The feed
inductor has a Q of 15, so the network loses about 0.5 dB.

4 Staged compression
====================

The driver is sized so that its OP1dB lies above the IP1dB of the PA at every
corner (thesis, section 2.4.2). The PA then sets the compression of the
chain. The margin is smallest at slow process, 125 C and 2.375 V, because the
PA gain falls there and its IP1dB rises, so the driver is sized at that
corner. The output power of the driver is taken as the fundamental power
delivered into the PA bases, after ``match_mid``, so both figures refer to the
same node.

The driver has one Nx=3 device per arm at 3.12 mA. The bias network sets the
arm current by the emitter-density ratio against its reference, so the
current follows Nx. The base resistor R_B is 5.35 kohm, which holds the
product R_B I_arm at 16.7 kohm mA and keeps the base drop equal to that of the
reference. For the same reason the 68 kohm reference base resistor of the
bias network is unchanged. ``match_mid`` keeps the 39 pH feed inductor and the
0.22 pF series capacitor. ``match_in`` uses a 90 pH shunt and a 62 pH series
inductor for the larger input capacitance.

The staging was measured on the schematic with ``benches/power.sp`` at slow
process, 125 C and 2.375 V, with the current into the PA bases read by zero-volt probes in a
copy of the macro that is used for this measurement only. The table below
compares the previous driver with the chosen one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nx=2, 2.09 mA
     - Nx=3, 3.12 mA
   * - Driver gain, source to PA bases (dB)
     - 5.5
     - 7.2
   * - Driver OP1dB into the PA bases (dBm)
     - -6.7
     - -3.2
   * - PA gain, bases to load (dB)
     - 15.2
     - 15.2
   * - PA IP1dB (dBm)
     - -5.6
     - -5.7
   * - Driver OP1dB above PA IP1dB (dB)
     - -1.0
     - 2.5
   * - OP1dB of the chain (dBm)
     - 6.0
     - 7.3
   * - Peak PAE (%)
     - 11.2
     - 12.3

Note that the PA alone reaches an OP1dB of only 8.5 dBm at this corner, and
its gain falls gradually from well below that level. A larger driver can
therefore add at most about 1 dB to the chain.

The table below gives the chain with the Nx=3 driver at tt, from
``signoff sim signoff/ondavo.toml power --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Small-signal gain (dB)
     - 32.7
   * - OP1dB (dBm)
     - 11.2
   * - Psat (dBm)
     - 15.9
   * - Peak PAE (%)
     - 22.5
   * - Largest HBT collector-base voltage (V)
     - 2.35
   * - DC power at the lowest level (mW)
     - 105.5

5 Load with the drawn pa
========================

The load pull above drives pa's schematic. The drawn pa adds collector
wiring capacitance at its pins, and with the 77.5 pH feed the stage lost
2.6 dB of gain. match_out now has a 40 pH feed and an 84 fF series
capacitor, 9 + j20 ohm at each PA pin, chosen for OP1dB at slow process,
125 C and 2.375 V from hand runs of the power deck with the extracted pa
(design notes 7.11). With it the power bench gives an OP1dB of 10.15, 8.83
and 10.71 dBm at tt, slow and fast, and 6.94 dBm at slow process and 125 C
(``signoff sim signoff/ondavo.toml power``, extracted pa).
