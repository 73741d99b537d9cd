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

pa is drawn by a short Magic Tcl script from the kit's KLayout PCells ([layout/pa.tcl](layout/pa.tcl), `make layout`). The two arms mirror about the centre line. Each arm is one Nx=8 device wide, with its two CE devices stacked along the centre line and their emitters under one sheet that faces the other arm's sheet across it, 20.35 um between the arms' emitter centroids. The sheets leave the cell as the pins emitter_p and emitter_n, and the substrate ties lie apart from them on gnd strips of their own, so the emitter bus between the arms stays an estimate outside the cell. Each CB device has its own 14 um decoupling plate against the centre line, fed over a riser from its base rail, with its damping plate beyond it. The upper and lower CB bases of an arm leave the cell as separate pins (cb_p and cb_lower_p), so the conductor between them is an estimate too, and each group of plates returns through its own resistor to its own pin (design notes 9.9). The reference HBT and beta helper sit in the upper CE row beside the arm, and R_B and the reference base resistor are one interleaved array of one rppd unit. signoff/pa.toml holds its DRC, LVS and the stability of the extracted stage between its own networks, and signoff/ondavo.toml names its layout, so every row of the macro simulates the extracted pa.

![Drawn PA core](doc/plots/pa_layout.png)

## Trim

Each stage has a signed 5-bit trim that sinks a binary-weighted current from one arm's bias line. At 27 C the PA's step is 1.51% of arm current at code 1 and its range 21.8% at code 15; the driver's are 2.55% and 28.6% (runs/trim_curve.txt from `make trim-curve` at tt, extracted pa, other blocks schematic). The trim's unit current is cascoded, so it does not follow the rail, and the `mismatch` bench reads the tester's known curve from runs/trim_curve.txt. The step changes with temperature, and a code found at 27 C is held at -40 and 125 C. A tester reads the four sense pins against vcc with no RF at code zero, derives each code from the known curve of reading against code, confirms it once, and loads it into the sequencer's trim inputs before reset is released. The `mismatch` bench does this for each of 20 mismatch samples and reports the worst trimmed imbalance over -40, 27 and 125 C as `arm_balance`.

## Results

Every figure below comes from `signoff run signoff/ondavo.toml` in the clean-clone run of `.ci/run` (`make test`) of commit fb1e6a4, with pa extracted from its drawn layout (capacitance only) and every other block as its xschem schematic, with the estimated wire loads and inductance estimates of spice/ondavo.spice. signoff labels such mixed runs schematic in its Netlist column, and the sequencer's Icarus and flow runs configured. The corners are those of the limits file: tt (2.5 V, 27 C), slow (ss, 2.375 V, -40 C) and fast (ff, 2.625 V, 125 C). The rows ending in `_slow_hot` are the crossing of slow process with 125 C, and the rows ending in `_doubled` hold every inductance estimate at twice its value. The row model_agreement comes from the model bench, which fits the real-number model from block runs of the transistors at each corner and compares its OP1dB with a chain power sweep of the transistors, and staged_compression from the stages bench, which runs the same stage sweeps alone. The sequencer rows come from Icarus (seqbench, seqreset) and from the kit's OpenROAD flow with its slow and fast Liberty corners and a 5% derate (seqflow). The table is written by `tclsh tcl/results_table.tcl build/signoff/ondavo/spec` from that run's values.csv.

| Row | Limit | Unit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 14 | dB | 29.76 | 26.92 | slow | schematic | met |
| stability | at least 1 |  | 146.7 | 120.1 | fast | schematic | met |
| s11 | at most -10 | dB | -20.26 | -17.29 | fast | schematic | met (stretch) |
| op1db | at least 7 | dBm | 10.08 | 8.833 | slow | schematic | met |
| pae | at least 8 | % | 20.39 | 18.52 | slow | schematic | met |
| vcb | at most 4.0 | V | 2.201 | 2.588 | fast | schematic | met |
| psat | at least 12 | dBm | 15.78 | 14.55 | slow | schematic | met (stretch) |
| quiescent_power | at most 200 | mW | 110.7 | 110.7 | tt | schematic | met |
| powerdown_current | at most 20 | uA | 0.342 | 0.4967 | fast temp=125 | schematic | met |
| wakeup | at most 100 | ns | 51.83 | 54.61 | slow | schematic | met |
| ripple | at most 0.2 | % | 0.05894 | 0.1899 | fast | schematic | met |
| bias_time_constant | at most 25 | ns | 17.15 | 19.15 | slow | schematic | met |
| arm_balance | at most 3 | % | 2.597 | 2.597 | tt sample 17 | schematic | met |
| bias_loop_stability | at least 45 | deg | 64.82 | 59.49 | fast | schematic | met |
| function_tt | at least 14 | dB | 30.23 | 30.23 | tt | schematic | met |
| function | at least 14 | dB | 30.23 | 27.46 | slow | schematic | met |
| model_agreement | at most 1.0 | dB | 0.2153 | 0.2153 | tt | schematic | met |
| sequencer_bench | at most 0 |  | 0 | 0 | tt | configured | met |
| sequencer_reset | at most 0 |  | 0 | 0 | tt | configured | met |
| sequencer_route | at most 0 |  | 0 | 0 | tt | configured | met |
| sequencer_setup | at least 0 | ns | 4.064 | 4.064 | tt | configured | met |
| sequencer_hold | at least 0 | ns | 0.1199 | 0.1199 | tt | configured | met |
| op1db_slow_hot | at least 7 | dBm |  | 6.881 | slow temp=125 | schematic | missed (pending) |
| pae_slow_hot | at least 8 | % |  | 10.94 | slow temp=125 | schematic | met |
| function_slow_hot | at least 14 | dB |  | 20.68 | slow temp=125 | schematic | met |
| gain_slow_hot | at least 14 | dB |  | 20.16 | slow temp=125 | schematic | met |
| stability_common_mode | at least 1 |  | 828.6 | 705.7 | slow | schematic | met |
| driver_stage_stability | at least 1 |  | 4.995 | 4.394 | fast | schematic | met |
| driver_stage_stability_common_mode | at least 1 |  | 39.7 | 35.27 | slow | schematic | met |
| staged_compression | at least 2 | dB | 4.648 | 2.991 | slow | schematic | met |
| iref_pin | at most 1.3 | V | 1.117 | 1.22 | slow | schematic | met |
| powerdown_iref_current | at most 1 | uA | 0.003218 | 0.004926 | fast temp=125 | schematic | met |
| ready_time | at most 100 | ns | 89.93 | 89.95 | slow | schematic | met |
| ready_settled | at most 2 | % | 0.01551 | 0.05345 | fast | schematic | met |
| stability_doubled | at least 1 |  |  | 135.1 | fast est_scale=2 | schematic | met |
| stability_common_mode_doubled | at least 1 |  |  | 669.4 | slow est_scale=2 | schematic | met |

match_out's feed and series capacitor are tuned on the drawn pa (design notes 7.11). The one row that misses its limit is op1db_slow_hot, at slow process, 125 C and 2.375 V: 6.88 dBm from this run's power bench of 7 levels (design notes 7.15), and 6.94 dBm from the 14-level bench of the run of 3fd1e4b, after three recorded attempts (design notes 7.12). The stages bench shows why: there the driver's 1 dB point sits only 0.29 dB above the PA's input 1 dB point, so both stages compress together (`signoff sim signoff/ondavo.toml stages --corner slow --at temp=125`, block runs of the extracted pa and schematic driver; design notes 8.5). The row stands in signoff/pending with its figure, so `signoff run` ends SIGNOFF OPEN, not PASS. The four planted faults (tests/faults/) each failed their check in that run: bias_miller_small on bias_loop_stability, driver_emitters on staged_compression, ready_early on sequencer_bench, and layout_decap_open on the LVS of pa.

The slow and cold crossing, the fast and hot crossing at 2.375 V, slow process at 125 C, and the passives at the corner opposite to the transistors (crossings/passives.toml) were run for each block's shortest bench by `make crossings` (runs/crossings.txt). The drawn pa's own row, pa_stability, is held by signoff/pa.toml: k of the extracted stage between its networks is 5.07 at tt (`make pa-stability`, runs/pa_stability.txt for every corner).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its corner and source, the host's requirements, the power-down and wake-up sequence, the trim procedure and the model. Its tables and plots are generated from a sign-off run's folder (tcl/datasheet_tables.tcl, `make plots`), as is the table of mismatch samples in the design notes (tcl/mismatch_table.tcl).

## Use

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, xschem, Magic, KLayout (the kit's PCells draw the core's devices), Icarus Verilog, Yosys, OpenROAD and tclsh on the path, OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), and the sign-off tool `signoff`. gnuplot draws the plots of `make loadpull`, and `make plot-tools` installs it with apt where it is missing.

| Command | Action | Run time |
|---|---|---|
| `make -jN` | Netlists every leaf, compiles the sequencer, draws pa, and runs every bench at tt through characterise/ondavo.toml, one bench a job on one core each, so N benches run at once on about N cores; then prints by name the rows that hold at tt (the rows of the crossing of slow process and 125 C are left out) | bounded by the power bench at tt, about 15 minutes on one core |
| `make test` | Unit tests, then `signoff run` on each configuration in signoff/, then the pending list | about 26 minutes (all of `.ci/run` in the clean-clone run of commit fb1e6a4) |
| `make layout` | Draws pa into build/layout/pa.gds | seconds |
| `make layout-plot` | Plots the drawn pa into doc/plots/pa_layout.png | seconds |
| `make plots RUN=FOLDER` | Draws the datasheet plots into doc/plots from the data files of a sign-off run (default build/signoff/ondavo/spec) | seconds |

Runs outside CI are make targets whose output is recorded in runs/: `make pa-stability`, `make crossings`, `make decap`, `make iref-line`, `make ripple-sweep`, `make trim-curve`, `make powerdown-states`, `make loadpull`, `make op1db-band`, `make op1db-fine`, and on the model `make model-params` (the parameter files of model/params), `make model-band` and `make model-chirp`.

The project needs the sign-off tool `signoff`, which judges the benches against the specification's limits in signoff/ondavo.limits.toml and signoff/pa.limits.toml. Only a last line of SIGNOFF PASS is signed off. Every row not yet met, and every part not yet built, is listed with its reason in signoff/pending.
