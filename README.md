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
| trim_drv0 to trim_drv4, trim_pa0 to trim_pa4 | in | 1.2 V | Signed arm trim of each stage, sign in bit 4 (not yet connected inside) |
| vcc | supply | 2.375 to 2.625 V | Rail shared with the ramp generator and DSP |
| vddl | supply | 1.08 to 1.32 V | Logic supply of the level shifters and the sequencer |
| gnd | ground | | Common ground |

## Block diagram

```
 rfin_p/n ─ match_in ─ driver ─ match_mid ─ pa ─ match_out ─ rfout_p/n
                         │  ▲                │  ▲
           vb_drv_p/n    │  │ vcas_drv  vb_pa│  │ vcas_pa
                         └──┴──── bias ──────┴──┘
 iref ─────────────────────────── bias ── clamp (pd, pdcas, reference gate)
 en_bias, en_cas (1.2 V) ─ level_shifter x2 ─ clamp
 clk, rst_n, en ─ sequencer ─ en_bias, en_cas, ready, trim codes
```

| Cell | View | File |
|---|---|---|
| driver, pa | xschem | xschem/driver.sch, xschem/pa.sch |
| bias, clamp | xschem | xschem/bias.sch, xschem/clamp.sch |
| level_shifter | xschem | xschem/level_shifter.sch |
| match_in, match_mid, match_out | xschem | xschem/match_in.sch, xschem/match_mid.sch, xschem/match_out.sch |
| inductor | SPICE | spice/inductor.spice |
| ondavo | SPICE | spice/ondavo.spice |
| sequencer | SystemVerilog | rtl/sequencer.sv |

## Results

RESULTS_TABLE

## Use

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, xschem, Icarus Verilog and tclsh on the path. Two commands do the set-up on a fresh machine:

| Command | Action |
|---|---|
| `make` | Netlists every leaf, compiles the sequencer and characterises every bench at the typical corner |
| `make test` | Measurement tests, then `signoff run` on each configuration in signoff/, then the pending list |

Runs outside CI are make targets whose output is recorded in runs/: `make loadpull`, `make crossings`, `make decap` and `make powerdown-states`.

The project needs the sign-off tool `signoff`, which judges the benches against the specification's limits in signoff/ondavo.limits.toml. Only a last line of SIGNOFF PASS is signed off. Every row not yet met, and every part not yet built, is listed with its reason in signoff/pending.
