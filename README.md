# Ondavo

Ondavo is a 76 to 81 GHz differential power-amplifier driver macro on IHP SG13G2 for an automotive FMCW radar transmitter. Two npn13G2 cascode stages, a driver and a PA, amplify a 100 ohm differential input into a 100 ohm differential load. A mirror bias network derives every bias voltage from a 100 uA host reference, an sg13_hv clamp network holds every base low between chirp frames, and two level shifters lift the 1.2 V enables to the shared 2.5 V rail. A power sequencer in synthesisable SystemVerilog stages the bias and cascode enables and raises a ready flag. The PA is sized by its optimum load line and a transient load pull at compression ([doc/loadpull.rst](doc/loadpull.rst)).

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

The PA's reference HBTs, beta helpers and their resistors sit inside pa beside the arms, so they share the arms' temperature. Each arm's CB base has its own cap_rfcmim plates and a series-RC damping branch. The strap between the two CB bases and the plates' ground vias are inductance estimates placed in spice/ondavo.spice, because Magic extracts no inductance. One parameter, `est_scale`, scales every estimate, and the project's rows hold k with every estimate doubled.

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

## Drawn core

pa is drawn by a short Magic Tcl script from the kit's KLayout PCells ([layout/pa.tcl](layout/pa.tcl), `make layout`). The two arms mirror about the centre line, each arm's two CE devices sit side by side with its reference HBT and beta helper in the same row, and R_B and the reference base resistor are one interleaved array of one rppd unit. signoff/pa.toml holds its DRC, LVS and the stability of the extracted stage between its own networks, and signoff/ondavo.toml names its layout, so every row of the macro simulates the extracted pa.

![Drawn PA core](doc/plots/pa_layout.png)

## Trim

Each stage has a signed 5-bit trim that sinks a binary-weighted current from one arm's bias line. The step is about 1.5% of arm current for the PA (range 22%) and about 3% at code 1 for the driver (range 28%), and the steps follow the reference, so a code found at 27 C holds at -40 and 125 C. A tester reads the four sense pins against vcc with no RF at code zero, derives each code from the known curve of reading against code, confirms it once, and loads it into the sequencer's trim inputs before reset is released.

## Results

Every figure below comes from the schematic netlists (xschem leaves with the estimated wire loads of spice/ondavo.spice), simulated by `signoff run signoff/ondavo.toml` in the clean-clone run of `.ci/run` at the three corners of the limits file: tt (2.5 V, 27 C), slow (ss, 2.375 V, -40 C) and fast (ff, 2.625 V, 125 C). The rows ending in `_slow_hot` are the crossing of slow process with 125 C. No figure comes from a layout or the model, because neither exists yet. The table is written by `tclsh tcl/results_table.tcl` from that run's build/signoff/ondavo/spec/values.csv.

| Row | Limit | Unit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 14 | dB | 32.04 | 28.99 | slow | schematic | met |
| stability | at least 1 |  | 14.79 | 12.76 | fast | schematic | met |
| s11 | at most -10 | dB | -19.95 | -17.34 | fast | schematic | met (stretch) |
| op1db | at least 7 | dBm | 11.23 | 9.85 | slow | schematic | met |
| pae | at least 8 | % | 22.46 | 21.37 | slow | schematic | met |
| vcb | at most 4.0 | V | 2.355 | 2.801 | fast | schematic | met |
| psat | at least 12 | dBm | 15.93 | 14.92 | slow | schematic | met (stretch) |
| quiescent_power | at most 200 | mW | 104.7 | 104.7 | tt | schematic | met |
| powerdown_current | at most 20 | uA | 0.2358 | 0.3316 | fast temp=125 | schematic | met |
| wakeup | at most 100 | ns | 43.4 | 44.18 | fast | schematic | met |
| ripple | at most 0.2 | % | 0.07632 | 0.1925 | fast | schematic | met |
| bias_time_constant | at most 25 | ns | 5.148 | 6.148 | slow | schematic | met |
| arm_balance | at most 3 | % | 24.92 | 24.92 | tt sample 8 | schematic | missed (pending) |
| function_tt | at least 14 | dB | 31.79 | 31.79 | tt | schematic | met |
| function | at least 14 | dB | 31.79 | 29.23 | slow | schematic | met |
| model_agreement | at most 1.0 | dB | | | | | not built (pending) |
| sequencer_bench | at most 0 |  | | | | | not built (pending) |
| sequencer_reset | at most 0 |  | | | | | not built (pending) |
| sequencer_route | at most 0 |  | | | | | not built (pending) |
| sequencer_setup | at least 0 | ns | | | | | not built (pending) |
| sequencer_hold | at least 0 | ns | | | | | not built (pending) |
| stability_common_mode | at least 1 |  | 220.4 | 218.4 | slow | schematic | met |
| iref_pin | at most 1.3 | V | 1.117 | 1.22 | slow | schematic | met |
| powerdown_iref_current | at most 1 | uA | 0.0007109 | 0.001082 | slow temp=125 | schematic | met |
| ready_time | at most 100 | ns | 89.93 | 89.95 | slow | schematic | met |
| ready_settled | at most 2 | % | 0.007588 | 0.008185 | slow | schematic | met |
| gain_slow_hot | at least 14 | dB |  | 21.61 | slow temp=125 | schematic | met |
| op1db_slow_hot | at least 7 | dBm |  | 7.295 | slow temp=125 | schematic | met |
| pae_slow_hot | at least 8 | % |  | 12.35 | slow temp=125 | schematic | met |
| function_slow_hot | at least 14 | dB |  | 22.35 | slow temp=125 | schematic | met |

The arm balance is untrimmed, because the arm trim is not built yet. The slow and cold crossing, the fast and hot crossing at 2.375 V and slow process at 125 C were also run for the shortest benches (runs/crossings.txt). The crossing of the passives against the transistors was not run.

## Use

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, xschem, Icarus Verilog and tclsh on the path. Two commands do the set-up on a fresh machine:

| Command | Action |
|---|---|
| `make` | Netlists every leaf, compiles the sequencer and characterises every bench at the typical corner |
| `make test` | Measurement tests, then `signoff run` on each configuration in signoff/, then the pending list |

Runs outside CI are make targets whose output is recorded in runs/: `make loadpull`, `make crossings`, `make decap` and `make powerdown-states`.

The project needs the sign-off tool `signoff`, which judges the benches against the specification's limits in signoff/ondavo.limits.toml. Only a last line of SIGNOFF PASS is signed off. Every row not yet met, and every part not yet built, is listed with its reason in signoff/pending.
