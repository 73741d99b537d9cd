# Ondavo

Ondavo is a 76 to 81 GHz differential power-amplifier driver macro on IHP SG13G2 for an automotive FMCW radar transmitter. Two npn13G2 cascode stages, a driver and a PA, amplify a 100 ohm differential input into a 100 ohm differential load. A mirror bias network derives every bias voltage from a 100 uA host reference, an sg13_hv clamp network holds every base low between chirp frames, and two level shifters lift the 1.2 V enables to the shared 2.5 V rail. A power sequencer in synthesisable SystemVerilog stages the bias and cascode enables and raises a ready flag, and a timed real-number SystemVerilog model of the macro, fitted at each corner, lets a system designer simulate it. The PA is sized by its optimum load line and a transient load pull at compression ([doc/loadpull.rst](doc/loadpull.rst)).

## Pinout

The macro is the SPICE subcircuit `ondavo` in [spice/ondavo.spice](spice/ondavo.spice). Its ports are listed below in subcircuit order.

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin_p, rfin_n | in | RF | 100 ohm differential input, DC-blocked on chip |
| rfout_p, rfout_n | out | RF | 100 ohm differential output, DC-blocked on chip |
| iref | in | 2.5 V domain | 100 uA reference sourced by the host, pin at 1.3 V or less while enabled |
| en_bias, en_cas | in | 1.2 V | Bias and cascode enables from the sequencer, active high |
| trim_drv0 to trim_drv4, trim_pa0 to trim_pa4 | in | 1.2 V | Signed arm trim of each stage, sign in bit 4 (1 trims the n arm) |
| sense_drv_p, sense_drv_n, sense_pa_p, sense_pa_n | out | DC, near vcc | Each arm's feed drop through 1 kohm, read with no RF by a high-impedance meter |
| vcc | supply | 2.375 to 2.625 V | Rail shared with the ramp generator and DSP |
| vddl | supply | 1.08 to 1.32 V | Logic supply of the level shifters, the trim legs and the sequencer |
| gnd | ground | | Common ground |

The sequencer is the module `sequencer` in [rtl/sequencer.sv](rtl/sequencer.sv). It runs on vddl from the host clock.

| Port | Direction | Function |
|---|---|---|
| clk | in | 100 MHz host clock |
| rst_n | in | Asynchronous assert, synchronous release |
| en | in | Enable, synchronous to clk |
| trim_drv_in[4:0], trim_pa_in[4:0] | in | Trim codes, taken at reset release and held |
| en_bias, en_cas | out | To the macro. en_cas follows en_bias by 2 clocks, and on disable falls one clock before it |
| ready | out | 6 clocks after en_cas, low at the first edge of a disable |
| trim_drv[4:0], trim_pa[4:0] | out | Held trim codes, to the macro's trim pins |

## Block diagram

```
 rfin_p/n ─ match_in ─ driver ─ match_mid ─ pa ─ match_out ─ rfout_p/n
                         │  ▲       │         │  ▲    │
           vb_drv_p/n    │  │ vcas  sense_drv │  │    sense_pa
                         └──┴──── bias ───────┴──┘
                                   │ ▲
 trim_drv, trim_pa (1.2 V) ─ trim ─┘ │ (sinks from one arm line of each stage)
 iref ─────────────────────────── bias ── clamp (pd, pdcas, reference gate)
 en_bias, en_cas (1.2 V) ─ level_shifter x2 ─ clamp
 clk, rst_n, en ─ sequencer ─ en_bias, en_cas, ready, trim codes
```

The PA's reference HBTs, beta helpers and their resistors sit inside pa beside the arms, so they share the arms' temperature, and the helpers' collectors take their own regulated line, vhelp_pa, from the bias, so the trim current they carry does not follow the rail. The driver has two Nx=3 cascode pairs an arm at 6 mA. In the driver each arm's CB base has its own cap_rfcmim plate and a series-RC damping branch, and in pa each CB device has its own. The strap between the arms' CB bases, the riser between each pa arm's upper and lower CB bases, the plates' ground vias, and each stage's CE emitter bus between its arms with its via field to ground are inductance estimates placed in spice/ondavo.spice, because Magic extracts no inductance. One parameter, `est_scale`, scales every estimate, and the project's rows hold k with every estimate doubled.

| Cell | View | File |
|---|---|---|
| driver | xschem | xschem/driver.sch |
| pa | xschem, Magic | xschem/pa.sch, layout/pa.tcl |
| bias, clamp | xschem | xschem/bias.sch, xschem/clamp.sch |
| trim | xschem | xschem/trim.sch |
| level_shifter | xschem | xschem/level_shifter.sch |
| match_in, match_mid, match_out | xschem | xschem/match_in.sch, xschem/match_mid.sch, xschem/match_out.sch |
| inductor | SPICE | spice/inductor.spice |
| ondavo | SPICE | spice/ondavo.spice |
| sequencer | SystemVerilog | rtl/sequencer.sv |
| ondavo_model | SystemVerilog, real-number | model/ondavo_model.sv, model/params/CORNER/ondavo_params.svh |

## Drawn core

pa is drawn by a short Magic Tcl script from the kit's KLayout PCells ([layout/pa.tcl](layout/pa.tcl), `make layout`). The two arms mirror about the centre line. Each arm is one Nx=8 device wide, with its two CE devices stacked along the centre line and their emitters under one sheet that faces the other arm's sheet across it, 20.35 um between the arms' emitter centroids. The sheets leave the cell as the pins emitter_p and emitter_n, and the substrate ties lie apart from them on gnd strips of their own, so the emitter bus between the arms stays an estimate outside the cell. Each CB device has its own 14 um decoupling plate against the centre line, fed over a riser from its base rail, with its damping plate beyond it. The upper and lower CB bases of an arm leave the cell as separate pins (cb_p and cb_lower_p), so the conductor between them is an estimate too, and each group of plates returns through its own resistor to its own pin (design notes 9.9). The reference HBT and beta helper sit in the upper CE row beside the arm, and R_B and the reference base resistor are one interleaved array of one rppd unit. signoff/pa.toml holds its DRC, LVS and the stability of the extracted stage between its own networks, and signoff/ondavo.toml names its layout, so every row of the macro simulates the extracted pa. The kit's KLayout deck that signoff runs does not report the wide-line metal spacings between two wide lines, so `make layout-spacing` checks them with Magic's full DRC in `make test` (signoff/pending).

![Drawn PA core](doc/plots/pa_layout.png)

## Trim

Each stage has a signed 5-bit trim that sinks a binary-weighted current from one arm's bias line, each leg through an rhigh and an rppd resistor in series. At 27 C and 2.5 V on a tt part the PA's step is 2.60% of arm current at code 1 and its range 38.4% at code 15, and the driver's are 2.59% and 43.9%. The step follows the arms' beta, so it moves with process: an ss part (wcs passives and HBT) has 1.75% and 27.3% for the PA and 1.86% and 31.0% for the driver, an ff part (bcs) 4.07% and 53.9% and 3.62% and 60.6% (runs/trim_curve.txt, runs/trim_curve_slow.txt and runs/trim_curve_fast.txt from `make trim-curve`, extracted pa, other blocks schematic). On ss the untrimmed reading has a sigma of 7.23% for the driver and 7.24% for the PA (zero-code readings of samples 1 to 800 at 27 C and 2.5 V, by hand, extracted pa, other blocks schematic), so the driver's range covers 4.3 sigma and the PA's 3.8, and the PA's is the range that limits. Each driver arm line's beta helper carries a standing 100 uA, so a code moves the reference HBT's collector little, and every leg runs at or below the current density of the diode it mirrors, so the leg current follows its resistors over temperature (datasheet section 7 gives how far a held code drifts). The trim's unit current is cascoded, so it does not follow the rail. A tester finds each code at 27 C and 2.5 V with no RF by halving on the sign of the reading of the four sense pins against vcc: five readings, the first at code zero, close each stage on two neighbouring codes, and the one read nearer zero is loaded into the sequencer's trim inputs before reset is released. The search needs no curve. A part within the range gets its balancing code, which leaves at most half of that part's step at the test condition, and a part beyond it stops at full code. The code is then held at every temperature and supply. The `mismatch` bench does this for 20 mismatch samples at each of tt, slow and fast on the corner's own process, for 500 at slow, which hold ss parts near the edge of either range (the widest reads -30.4% on the driver in the CI run of 3c5ddc0), and for 100 at fast, which hold ff parts whose driver stores a code of 5 or more. It holds the code at -40, 27 and 125 C at tt and at the corner's temperature and supplies at slow and fast, and reports the worst as `arm_balance`, `arm_balance_slow_wide` and `arm_balance_fast_wide` and the worst at the test condition as `arm_balance_at_trim`, `arm_balance_at_trim_slow_wide` and `arm_balance_at_trim_fast_wide` (datasheet section 7).

## Results

Every figure below comes from `signoff run signoff/ondavo.toml` in the clean-clone run of `.ci/run` (`make test`) of commit 3c5ddc0, with pa extracted from its drawn layout (capacitance only) and every other block as its xschem schematic, with the estimated wire loads and inductance estimates of spice/ondavo.spice. signoff labels such mixed runs schematic in its Netlist column, and the sequencer's Icarus and flow runs configured. The corners are those of the limits file: tt (2.5 V, 27 C), slow (ss, 2.375 V, -40 C) and fast (ff, 2.625 V, 125 C). The rows ending in `_slow_hot` are the crossing of slow process with 125 C, and the rows ending in `_doubled` hold every inductance estimate at twice its value. The row model_agreement comes from the model bench, which fits the real-number model from block runs of the transistors at each corner and compares its OP1dB with a chain power sweep of the transistors, and staged_compression from the stages bench, which runs the same stage sweeps alone. The sequencer rows come from Icarus (seqbench, seqreset) and from the kit's OpenROAD flow with its slow and fast Liberty corners and a 5% derate (seqflow). The table is written by `tclsh tcl/results_table.tcl build/signoff/ondavo/spec` from that run's values.csv.

| Row | Limit | Unit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 14 | dB | 30.09 | 27.42 | slow | schematic | met |
| stability | at least 1 |  | 62.29 | 52.15 | fast | schematic | met |
| s11 | at most -10 | dB | -16.46 | -14.09 | fast | schematic | met (stretch) |
| op1db | at least 7 | dBm | 12.25 | 10.94 | slow | schematic | met |
| pae | at least 8 | % | 17.68 | 16.77 | slow | schematic | met |
| vcb | at most 4.0 | V | 2.179 | 2.663 | fast | schematic | met |
| psat | at least 12 | dBm | 15.77 | 14.78 | slow | schematic | met (stretch) |
| quiescent_power | at most 200 | mW | 132.8 | 132.8 | tt | schematic | met |
| powerdown_current | at most 20 | uA | 1.658 | 1.949 | fast temp=125 | schematic | met |
| wakeup | at most 100 | ns | 47.07 | 48.62 | slow | schematic | met |
| ripple | at most 0.2 | % | 0.0631 | 0.1775 | slow | schematic | met |
| bias_time_constant | at most 25 | ns | 11.15 | 12.35 | slow | schematic | met |
| arm_balance | at most 3 | % | 1.635 | 1.963 | fast sample 7 | schematic | met |
| bias_loop_stability | at least 45 | deg | 60.54 | 55.62 | fast | schematic | met |
| function_tt | at least 14 | dB | 30.67 | 30.67 | tt | schematic | met |
| function | at least 14 | dB | 30.67 | 28.05 | slow | schematic | met |
| model_agreement | at most 1.0 | dB | 0.1012 | 0.2422 | fast | schematic | met |
| sequencer_bench | at most 0 |  | 0 | 0 | tt | configured | met |
| sequencer_reset | at most 0 |  | 0 | 0 | tt | configured | met |
| sequencer_route | at most 0 |  | 0 | 0 | tt | configured | met |
| sequencer_setup | at least 0 | ns | 4.064 | 4.064 | tt | configured | met |
| sequencer_hold | at least 0 | ns | 0.1199 | 0.1199 | tt | configured | met |
| op1db_slow_hot | at least 7 | dBm |  | 8.893 | slow temp=125 | schematic | met |
| pae_slow_hot | at least 8 | % |  | 12.22 | slow temp=125 | schematic | met |
| staged_compression_slow_hot | at least 2 | dB |  | 8.456 | slow temp=125 | schematic | met |
| function_slow_hot | at least 14 | dB |  | 21.84 | slow temp=125 | schematic | met |
| gain_slow_hot | at least 14 | dB |  | 21.29 | slow temp=125 | schematic | met |
| cb_headroom_slow_hot | at least 0.3 | V |  | 0.3548 | slow temp=125 | schematic | met |
| ce_headroom_slow_hot | at least 0.2 | V |  | 0.2222 | slow temp=125 | schematic | met |
| stability_common_mode | at least 1 |  | 140.3 | 140.3 | tt | schematic | met |
| driver_stage_stability | at least 1 |  | 2.263 | 1.81 | fast | schematic | met |
| driver_stage_stability_common_mode | at least 1 |  | 4.737 | 4.737 | tt | schematic | met |
| staged_compression | at least 2 | dB | 7.175 | 5.789 | slow | schematic | met |
| iref_pin | at most 1.3 | V | 1.113 | 1.217 | slow | schematic | met |
| powerdown_iref_current | at most 1 | uA | 0.003745 | 0.005326 | fast temp=125 | schematic | met |
| ready_time | at most 100 | ns | 89.93 | 89.95 | slow | schematic | met |
| ready_settled | at most 2 | % | 0.03735 | 0.05928 | slow | schematic | met |
| stability_doubled | at least 1 |  |  | 99.49 | fast est_scale=2 | schematic | met |
| stability_common_mode_doubled | at least 1 |  |  | 68.91 | fast est_scale=2 | schematic | met |
| arm_balance_at_trim | at most 3 | % | 1.247 | 2.086 | fast sample 12 | schematic | met |
| arm_balance_slow_wide | at most 3 | % |  | 2.173 | slow sample 284 | schematic | met |
| arm_balance_at_trim_slow_wide | at most 3 | % |  | 1.251 | slow sample 394 | schematic | met |
| arm_balance_fast_wide | at most 3 | % |  | 2.102 | fast sample 85 | schematic | met |
| arm_balance_at_trim_fast_wide | at most 3 | % |  | 2.086 | fast sample 12 | schematic | met |

match_out's feed and series capacitor are tuned on the drawn pa (design notes 7.11), and match_in and match_mid on the extracted pa with every estimate for the driver of two pairs (design notes 7.17). Every row is met, and both configurations end SIGNOFF PASS. At slow process, 125 C and 2.375 V, op1db_slow_hot reads 8.89 dBm against 7 and the aim of 8, and `make op1db-band` reads 9.10, 8.88 and 8.65 dBm at 76, 79 and 81 GHz there (runs/op1db_band.txt). staged_compression_slow_hot reads 8.46 dB, the lower bound that the power run gives where the driver stays within 1 dB over every level (datasheet section 4.6). psat is the output at the top drive level, -3 dBm available. The power bench's OP1dB lies 0.03 dB under a sweep of 1 dB levels held 15 ns at tt and 0.02 dB at the crossing (`make op1db-fine`, runs/op1db_fine.txt, design notes 7.18, recorded on 6699b5d before the power chain took the tolerances of design notes 5.12). The planted faults (tests/faults/) each failed their check in that run: bias_miller_small on bias_loop_stability, driver_emitters (the second CE device of each driver arm left out) on staged_compression, ready_early on sequencer_bench, and layout_decap_open on the LVS of pa. Two slips that move no row, driver_cb_damping and driver_ce_nx2, are kept and listed in signoff/pending with their figures, beside the aims not yet met.

The slow and cold crossing, the fast and hot crossing at 2.375 V, slow process at 125 C, and the passives at the corner opposite to the transistors (crossings/passives.toml) were run for each block's shortest bench by `make crossings` (runs/crossings.txt). Every run finished; the PA arm lines' loop keeps 43.6 deg of phase margin at slow MOS with fast passives, under the 45 deg of the sign-off corners, and stands in signoff/pending. The drawn pa's own row, pa_stability, is held by signoff/pa.toml: k of the extracted stage between its networks is 5.15 at tt (`make pa-stability`, runs/pa_stability.txt for every corner).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its corner and source, the host's requirements, the power-down and wake-up sequence, the trim procedure and the model. Its tables and plots are generated from a sign-off run's folder (tcl/datasheet_tables.tcl, `make plots`), as is the table of mismatch samples in the design notes (tcl/mismatch_table.tcl).

## Use

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, xschem, Magic, KLayout (the kit's PCells draw the core's devices), Icarus Verilog, Yosys, OpenROAD and tclsh on the path, OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), and the sign-off tool `signoff`. gnuplot draws the plots of `make loadpull`, and `make plot-tools` installs it with apt where it is missing.

| Command | Action | Run time |
|---|---|---|
| `make -jN` | Netlists every leaf, compiles the sequencer, draws pa, and runs every bench at tt through characterise/ondavo.toml, one bench a job on one core each, so N benches run at once on about N cores; then prints by name the rows that hold at tt (the rows of the crossing of slow process and 125 C are left out) | bounded by the power bench at tt, about 15 minutes on one core |
| `make test` | Unit tests, the wide-line spacings of pa, then `signoff run` on each configuration in signoff/, then the pending list | about 75 minutes on 8 cores (all of `.ci/run` in the clean-clone run of commit 3c5ddc0) |
| `make layout` | Draws pa into build/layout/pa.gds | seconds |
| `make layout-spacing` | Magic's full DRC of pa, read for the wide-line metal spacings M1.e, M1.f, Mn.e and Mn.f alone, which the kit's KLayout deck does not report between two wide lines; fails on any | seconds |
| `make layout-plot` | Plots the drawn pa into doc/plots/pa_layout.png | seconds |
| `make plots RUN=FOLDER` | Draws the datasheet plots into doc/plots from the data files of a sign-off run (default build/signoff/ondavo/spec) | seconds |

Runs outside CI are make targets whose output is recorded in runs/: `make pa-stability`, `make crossings`, `make decap`, `make iref-line`, `make ripple-sweep`, `make trim-curve`, `make powerdown-states`, `make loadpull`, `make op1db-band`, `make op1db-fine`, and on the model `make model-params` (the parameter files of model/params), `make model-band` and `make model-chirp`.

The project needs the sign-off tool `signoff`, which judges the benches against the specification's limits in signoff/ondavo.limits.toml and signoff/pa.limits.toml. Only a last line of SIGNOFF PASS is signed off. Every row not yet met, and every part not yet built, is listed with its reason in signoff/pending.
