# HAIRO

HAIRO is an inductorless optical receiver front end for short-reach optical links, on IHP SG13G2 with the 1.2 V
`sg13_lv` MOS devices only. It turns a photodiode current into a differential voltage with 52.7 to 56.4 dBOhm of
transimpedance and 3.18 to 3.95 GHz of bandwidth (every block drawn and extracted, see the results below) from one supply of 1.08 to
1.32 V, over -20 to 85 C.

## Quick start

On a machine with ngspice, OpenVAF, `signoff`, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with KLayout's
module in `$PYTHON_EXE`, from a fresh clone:

```
make test       # sets up build/venv (NumPy, pytest) and runs the pytest cases
make typical    # draws the blocks, then runs the receiver and the limiting receiver at tt
```

Each target builds what it needs first: `build/venv` with NumPy and pytest, and the GDS of every drawn block in
`build/gds`. `make check` runs the whole sign-off as CI does.

The input stage is a common-gate feedforward transimpedance amplifier. A level-shifting NMOS (M2) senses the input
as a common-gate device and feeds a common-source booster (M3) that drives the gate of the common-gate input device
(M1), so the input sees 1/(gm1 (1 + A)) without the two stacked gate-source voltages of a regulated cascode (after
Alsheikhjader et al., the feedforward common-gate transimpedance amplifier with single PMOS loads in 65 nm CMOS,
sections 1.1 and 2.1). An identical dummy stage, its input loaded by a MIM copy of the photodiode, gives the
pseudo-differential reference. A DC cancellation loop senses the outputs and sinks the average photocurrent at the
input, a differential post-amplifier adds gain and source followers drive the outputs. A power-down input `pd`
turns the receiver off to leakage, and it wakes settled within 2 us.

```
 photodiode ─► iin ─► tia_stage (main) ── outa ─┐
 cmim 100 fF ─► inr ─► tia_stage (dummy) ─ outr ─┤  tia_core
                                                ▼
                         postamp (NMOS pair, rppd ∥ PMOS loads) ─► obuf (NMOS followers) ─► outp, outn
                                                                                               │
        sink at iin ◄── sg ═ ctl ◄── dcoc (RC low-pass, two-stage Miller OTA) ◄────────────────┘
        replica sink at inr (70 uA standing)
  iref 100 uA ─► bias (cascoded mirrors) ─► ib_core, ib_pa, ib_buf (20 uA), ib_dcoc (10 uA)
```

The limiting receiver `hairo_lrx` puts a limiting amplifier behind the same front end:

```
 iin ─► hairo_rx (front end) ─► outp, outn ─► la: PMOS followers ─► ten gain stages ─► output stage ─► dp, dn
                                                                      ▲ s1p, s1n        │
                                                    la_offset: injector ◄── hold ◄── sense of dp, dn
 iref 100 uA ─► lrx_bias ─► 100 uA copy into hairo_rx's iref, 20 uA into la's ib
```

## Results

Every figure below is from `signoff run` as `make check` runs it, on the configuration named in the last column.
In `signoff/hairo.toml` every block (`tia_core`, `postamp`, `obuf`, `dcoc`, `bias`) is drawn and extracted
(capacitance only), and the nets between the blocks carry the wire loads of the floorplan below;
`signoff/hairo_op.toml` keeps every block on the schematic. Each drawn block is also signed off alone, in the
receiver's chain between its neighbours, by its own configuration. Each run covers the five corners of the
specification, with the 40-sample mismatch set at tt where a row has samples. The worst corner is the one that
gave the figure.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | >= 50 dBOhm | 52.7 dBOhm | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| -3 dB bandwidth | >= 3 GHz (stretch 4) | 3.18 GHz | ss_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Peaking | <= 1.5 dB | 0.44 dB | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Input-referred noise, 10 MHz to 5 GHz | <= 2 uA rms (stretch 1.5) | 1.66 uA rms | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Eye, 5 Gb/s PRBS7, 100 uA pp, typical | >= 20 mV | 49.2 mV | tt | extracted receiver | `signoff run signoff/hairo.toml` |
| Eye, every corner | >= 20 mV | 42.1 mV | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Eye, 40 mismatch samples | >= 20 mV | 47.4 mV | tt, sample 13 | extracted receiver | `signoff run signoff/hairo.toml` |
| Cancellation loop phase margin, 0 and 200 uA | >= 60 deg | 84.6 deg | ff_cold, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Low cut-off, 0 and 200 uA | <= 1 MHz | 0.63 MHz | ff_cold, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Output offset, mean +- 3 sigma of 40 samples | within +-10 mV | -5.4 to 4.8 mV | tt | extracted receiver | `signoff run signoff/hairo.toml` |
| Power, 1.2 V, 27 C, no light | <= 5 mW | 3.62 mW | tt | extracted receiver | `signoff run signoff/hairo.toml` |
| Overshoot of v(outp, outn) on a 10 uA, 30 ps step | <= 15% | 13.7% | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Second peak of v(outp, outn) past its final value | <= 3% | 0.91% | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Second peak of v(IN) past its final value | <= 10% | 8.48% | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Supply current with pd high, no light (project row) | <= 5 uA | 3.64 uA | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Supply current with pd high, 1 mA of light (project row) | <= 5 uA | 3.59 uA | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Highest node under vdd with pd high, 1 mA of light (project row) | >= 0 mV | 0.0000008 mV | ss_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| \|v(outp, outn)\| with pd high (project row) | <= 10 mV | under 1 nV | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Wake time from the falling edge of pd, 0 and 200 uA (project row) | <= 2 us | 1.70 us | ss_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Burst eye 2 us after the edge, 0 and 200 uA (project row) | >= 20 mV | 41.9 mV | ff_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Time to go off from the rising edge of pd (project row) | <= 1 us | 57 ns | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Input under vdd waking under 1 mA of light (project row) | >= 0 mV | 62 mV | ss_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Supply rejection at v(outp, outn), 10 MHz to 5 GHz, without mismatch (project row) | >= 20 dB | 21.8 dB | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| -3 dB bandwidth at 200 uA of DC light (project row) | >= 3 GHz | 3.09 GHz | ss_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Post-amplifier bandwidth in the receiver (project row) | >= 6 GHz | 7.49 GHz | ss_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Sense filter pole over the loop crossover (project row) | >= 5 | 6.48 | ff_cold, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Differential output after power-up, from 6 us, 0 and 200 uA (project row) | <= 10 mV | 0.84 mV | ss_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| OTA output from the nearer rail after power-up, 0 and 200 uA (project row) | >= 100 mV | 271 mV | ss_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Model bandwidth against the transistors | <= 10% | 1.14% | ff_cold | model | `signoff run signoff/hairo.toml` |
| Model transimpedance at 100 MHz (project row) | >= 50 dBOhm | 52.7 dBOhm | ff_hot | model | `signoff run signoff/hairo.toml` |
| Model bandwidth (project row) | >= 3 GHz | 3.16 GHz | ss_hot | model | `signoff run signoff/hairo.toml` |
| Drawn core alone, -3 dB bandwidth to v(outa, outr) | >= 3 GHz | 3.52 GHz | ss_hot | extracted core | `signoff run signoff/tia_core.toml` |
| Drawn post-amplifier alone, bandwidth | >= 6 GHz | 8.09 GHz | ss_hot | extracted post-amplifier | `signoff run signoff/postamp.toml` |
| Drawn buffer alone, bandwidth into 50 fF | >= 5.3 GHz | 5.44 GHz | ss_hot | extracted buffer | `signoff run signoff/obuf.toml` |
| Drawn loop alone, sink current at full control | >= 360 uA | 389 uA | ss_hot | extracted cancellation loop | `signoff run signoff/dcoc.toml` |
| Drawn bias alone, worst output error | <= 5% | 3.38% | ff_hot | extracted bias | `signoff run signoff/bias.toml` |
| M2 V_DS - V_dsat (project row) | >= 50 mV | 157 mV | ff_hot | schematic | `signoff run signoff/hairo_op.toml` |
| M4 V_DS - V_dsat (project row) | >= 0 mV | 34.9 mV | ss_cold | schematic | `signoff run signoff/hairo_op.toml` |
| Booster current I(M3) (project row) | <= 250 uA | 212 uA | ff_hot | schematic | `signoff run signoff/hairo_op.toml` |
| Post-amplifier tail V_DS - V_dsat (project row) | >= 0 mV | 26.9 mV | ss_hot | schematic | `signoff run signoff/hairo_op.toml` |
| Buffer sinks V_DS - V_dsat (project row) | >= 0 mV | 59.4 mV | ss_hot | schematic | `signoff run signoff/hairo_op.toml` |

Drawing every block cost bandwidth. With the core alone drawn the receiver gave 3.17 GHz at ss_hot; with all five
blocks drawn and the floorplan's wires added, 2.94 GHz, under the 3 GHz of row `bw`. The post-amplifier's pair is
now degenerated between split tails by 200 Ohm and two 62 fF MIMs, and the buffer's followers are 24 um wide:
3.23 GHz at ss_hot, 3.14 GHz under 200 uA of light, every binding row met (3.20 and 3.12 GHz with the power-down devices drawn in, 3.18 and 3.09 GHz with the input detector). The 3.4 GHz aimed for the drawn
receiver is not reached and stands in `signoff/pending` as `bw_margin` with the three recorded attempts of
`doc/failures/drawn_receiver_bandwidth.rst` (3.36 GHz by resizing alone at 51.4 dBOhm, 3.33 GHz with larger MIMs
at 15.5% step overshoot at ff_cold). The degeneration costs the noise stretch row: 1.63 uA rms at ff_hot against
1.5 (1.42 uA before it), because the noise is referred through the transimpedance at 100 MHz that the resistor
lowers. The bandwidth stretch row (4 GHz) is missed at ss_hot. Both stretch rows are printed and do not gate.

The core is drawn as its own mirror image, main and dummy halves interleaved, so that each net of the dummy carries
its counterpart's wiring (IN 39.3 and INR 42.0 fF with the input detectors' columns, OUTA 12.7 and OUTR 12.9, Y 12.8
and 12.7 fF in the extraction).
The supply rejection of v(outp, outn), a project row at every corner, is 21.8 dB at its worst (ff_cold)
without mismatch (`signoff run signoff/hairo.toml`, extracted receiver), where the first drawing of the core gave
4.4 dB.

The project's own rows are listed in `signoff/hairo.toml` and all met. Device headroom and booster current are
judged in `signoff/hairo_op.toml` (`signoff run signoff/hairo_op.toml`): they probe devices inside the blocks,
which the extraction renumbers, and a capacitance-only extraction leaves DC unchanged, so they stay on the
schematic.

The power-up bench ramps the supply and the 100 uA reference from zero in 1 us under 0 or 200 uA of DC light and
runs for 20 us. Its output is judged from 6 us on. Both power-up rows are bounded against zero and the rails, never
against the run's own final value, so a receiver that starts in a wrong state fails. Note that the photodiode model
(100 fF and 20 Ohm) has no junction of its own: with light and no supply the input node rises above the supply
until the sinks turn on during the ramp, where a real photodiode would clamp it at its forward voltage.

The whole of `.ci/run` on a fresh clone, with an empty HOME, took 21 min 28 s of wall time on 8 cores (149 min of
CPU), with no other simulation running beside it; in it `signoff run signoff/hairo_lrx.toml` took 510 s for its
rows and 9 s for its fault. `make crossings`, outside CI, takes 11 s with four runs at a time, `lrx_ac` and
`lrx_off` among them. One run of the `burst` bench (ss_hot, 200 uA, extracted receiver) takes 86 s on one
thread; of the limiting receiver's benches at ss_hot on one thread, `lrx_eye` takes 95 s, `lrx_burst` 91 s,
`lrx_eye_8g` 70 s, `lrx_step` 25 s, `lrx_loop` 14 s, `lrx_ac` 9 s, `lrx_offset` 7 s a sample and `lrx_off` 6 s, and
`lrx_power` 18 s at tt. Every configuration but `signoff/hairo_lrx.toml` ends `SIGNOFF PASS`, and every
configuration's lock check passes; `signoff/hairo_lrx.toml` ends `SIGNOFF OPEN`, its four missed rows being those
of `signoff/pending`, so the limiting receiver is not signed off. The front end's
figures above come from `signoff run signoff/hairo.toml` in the working tree, the limiting receiver's and the
datasheet's table from the fresh-clone run, whose front-end values are the same.

The full table of every row with its minimum, typical and maximum over the corners is in the datasheet,
[`doc/datasheet.md`](doc/datasheet.md), which `make datasheet` writes from the `spec/values.csv` of the last
`signoff run` of each configuration, with each figure's source taken from its configuration. The interface figures
a user of the IP needs (DC light range, output level and swing, supply rejection, the eye under overload, power by
block) are design-time runs on the drawn receiver described in [`doc/interface.rst`](doc/interface.rst) and made by
`make interface`.

### Power-down

`pd` high turns the receiver off. It is a CMOS input at the corner's `vdd`; the benches drive it from a source with
100 ps edges behind 1 kOhm, and every bench that does not test the mode holds it low. No bias branch conducts while
off, the 100 uA reference is sunk to `vss` inside the bias, and every node sits at a rail or on a device that holds
it:

| block | with `pd` high |
|---|---|
| `bias` | `xsref` sinks the reference, so every NMOS mirror goes off; the PMOS mirror's gates and its stacks' middle nodes go to `vdd`; `ib_core`, `ib_pa` and `ib_buf` go to `vss` and `ib_dcoc` to `vdd`, each to the rail its block's mirror input rests on |
| `tia_core` | a PMOS header over each R_Y and over the VB2 replica opens, Y, VB2 and VB3 go to `vss`, so M1, M2 and M3 are off; a 12 um clamp at each stage's input gives the light a path to `vss`, its gate released after the edge only once the sinks' bias `ib` is up, and held up after it by a detector while the input nears `vdd` |
| `dcoc` | the OTA's tail and pair well go to `vdd`, its first stage and `ctl` to `vss`, and the replica sink's gate to `vss` |
| `obuf` | both outputs are pulled to `vdd` by 0.5 um PMOS, so v(outp, outn) is zero |
| `postamp` | no switch: its tail and PMOS mirror are off with `ib_pa` at `vss` |

The headers add 16 to 33 Ohm to R_Y, so each R_Y resistor is 24 Ohm shorter than before, and R_X, R_O and the
booster's gain are unchanged at tt. The cancellation loop's Miller capacitor is 2.2 pF, down from 3.3 pF, so that
the loop settles the 200 uA of light within the wake time: its low cut-off rises to 0.63 MHz at ff_cold (at most
1 MHz) and its phase margin is 84.6 degrees at worst.

| corner | current off, no light | current off, 1 mA of light | wake, 0 uA | wake, 200 uA | burst eye, 0 / 200 uA | going off | input under vdd, waking under 1 mA |
|---|---|---|---|---|---|---|---|
| tt | 0.075 uA | 0.074 uA | 0.74 us | 1.06 us | 49.2 / 49.1 mV | 26 ns | 99 mV |
| ss_cold | 0.0007 uA | 0.0007 uA | 1.16 us | 1.25 us | 56.3 / 55.7 mV | 28 ns | 62 mV |
| ss_hot | 0.19 uA | 0.19 uA | 0.88 us | 1.70 us | 52.6 / 51.5 mV | 31 ns | 118 mV |
| ff_cold | 0.041 uA | 0.041 uA | 1.16 us | 1.23 us | 62.5 / 62.3 mV | 28 ns | 72 mV |
| ff_hot | 3.64 uA | 3.59 uA | 0.39 us | 1.21 us | 42.0 / 41.9 mV | 57 ns | 143 mV |

All figures are from `signoff run signoff/hairo.toml` (extracted receiver), rows `off_current` and
`off_light_current` (at most 5 uA, the reference not counted), `wake` (at most 2 us), `burst_eye` (at least 20 mV)
`off_time` (at most 1 us) and `wake_light_headroom` (at least 0). While off under 1 mA of light every node of the receiver stays under `vdd` (row
`off_light_headroom`) with the input under 0.1 V, and |v(outp, outn)| is under a microvolt (row `off_output`). The
wake time is the latest of three: v(outp, outn) within 10 mV, the supply current within 5% of the operating point
with `pd` low, and `ctl` at least 100 mV from either rail; the output's settling through the loop sets it under 200 uA at most
corners, the slower rise of the supply current in the other cases. The burst is the eye bench's
PRBS7, 100 uA peak-to-peak from 2 us after the edge; its bench steps at up to 2 ns through the wake and at 10 ps
breakpoints over the pattern. The aims of 1 uA off (3.6 uA at ff_hot, the post-amplifier tails' leakage at 85 C)
and 1 us of wake (1.70 us at ss_hot, 200 uA) are not reached and stand in `signoff/pending`.

Under 1 mA of light, beyond the loop's range, the receiver does not settle (as the light range predicts). Once the
clamps let go after the edge, the light would charge the input above `vdd` (4.2 V at ss_hot on the schematic, the
bench's photodiode having no junction) until the loop's sink takes it from M4. A PMOS detector at each stage's input,
its gate on the mirror's `pg`, conducts as the input nears `vdd` and holds the clamp's gate up, so the clamp takes
what M4 and the sink do not: the input stays 62 mV (ss_cold) to 143 mV (ff_hot) under `vdd`, row
`wake_light_headroom` on the `wake` bench at 1 mA. In operation the detector sits 0.4 V or more below its threshold.
Once the light returns to 200 uA the receiver recovers within 1.4 to 2.3 us (`make light-wake`,
`doc/runs/light_wake.txt`, schematic). The detector's eight 1 um fingers and the input net's column up to them cost
the bandwidth at ss_hot 3.18 GHz against 3.20 before it, under 200 uA of light 3.09 against 3.12, and the noise at
ff_hot 1.66 against 1.64 uA rms; the step overshoot at ff_cold rises to 13.7% from 13.1% and the supply rejection at
ff_cold falls to 21.8 dB from 22.8 (both `signoff run signoff/hairo.toml`, extracted receiver, against the figures of
the same run before the detector).

What the mode costs the other rows, from the same run against `signoff run signoff/hairo.toml` at commit
c0c37d2 (every block drawn, no power-down): the bandwidth at ss_hot 3.20 GHz against 3.23, under
200 uA of light 3.12 against 3.14, the noise at ff_hot 1.64 against 1.63 uA rms, the offset -4.3 to 4.6 mV against
-4.6 to 5.5 mV, and the power at tt 3.621 against 3.622 mW. The clamps' drains add to the input nets (IN 30.2 against
27.8 fF of wiring in the extraction), and the drawn core alone gives 3.56 GHz at ss_hot against 3.62 (`signoff run
signoff/tia_core.toml`).

The planted fault `tests/faults/reference_sink_gate_on_vss.patch` draws the reference sink's gate on `vss` in the
bias cell and its layout, so the reference still flows into the bias while off; the row `off_current` catches it
at every corner (30.4 to 34.6 uA, `signoff run signoff/hairo.toml` faults). The model (`model/hairo_rx.va`) has the same `pd` port: its supply current, outputs, input clamp and
reference input follow `pd` through a smooth step at half the supply, fitted from operating points of the blocks
with `pd` high; its wake-up transient is not modelled.

### Model

`model/hairo_rx.va` is a Verilog-A model of `hairo_rx` with the same ports, continuous time only, compiled by
OpenVAF. It holds the input admittance (mid-band resistance, capacitance, the booster's second-order term and its
coupling at DC), the transimpedance with the input stage's pole pair and zero, the post-amplifier's pair, zero and
far pole, the buffer as two voltages behind its output resistance and capacitance, the cancellation loop as an
internal path from v(outp, outn) to a sink current at `iin`, an input noise current (white, f^2 and 1/f), the
output offset and common mode, and the supply current. The bench's own photodiode and loads make the input and
buffer poles with it.

The `model` bench of `signoff/hairo.toml` runs `model/fit.py` at each corner. It simulates the blocks in place in
the receiver's chain through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (so with every block extracted), fits every
parameter from those block runs, compiles the model, simulates it in the set-up of the `ac` and `noise` benches,
and simulates the transistor receiver's AC in the same run.

| corner | bandwidth error | model Zt (transistors) | model bandwidth (transistors) | model noise (transistors) |
|---|---|---|---|---|
| tt | 0.58% | 54.17 dBOhm (54.20) | 3.565 GHz (3.586) | 1.459 uA rms (1.461) |
| ss_cold | 0.81% | 55.39 dBOhm (55.44) | 3.568 GHz (3.598) | 1.315 uA rms (1.319) |
| ss_hot | 0.66% | 54.62 dBOhm (54.62) | 3.157 GHz (3.178) | 1.481 uA rms (1.489) |
| ff_cold | 1.14% | 56.31 dBOhm (56.42) | 3.908 GHz (3.953) | 1.340 uA rms (1.337) |
| ff_hot | 0.38% | 52.70 dBOhm (52.71) | 3.595 GHz (3.609) | 1.663 uA rms (1.659) |

The figures are from the `model` bench of `signoff run signoff/hairo.toml` (model, against the extracted
receiver, every block drawn). The model is small-signal: its outputs, sink and booster never limit, its loop is
fitted at 0 uA of light, and its output impedance holds for loads near 50 fF.

The model's circuit fault, `tests/faults/buffer_bias_leg_width.patch`, draws the buffer's bias leg a tenth as wide,
in `cells/bias.sp` and `layout/bias.py` alike, and its `build` remakes `build/gds/bias.gds`. The refitted model
follows the transistors, so `model_bw` cannot see it, and the row `model_bandwidth` catches it at every corner
(1.64 to 2.74 GHz against 3 GHz, model, `signoff run signoff/hairo.toml` faults).

The records too long for CI run on the model: `make records` writes `doc/runs/long_records.txt` (PRBS15 with the
model's noise for the eye, the bathtub and the sensitivity at a bit error ratio of 1e-12, and baseline wander under
long runs of equal bits), summarised in the datasheet. The sensitivity at a bit error ratio of 1e-12 is 18.8 to
24.1 uA peak-to-peak over the corners (worst at ff_hot, model), and a run of 1000 equal bits halves the eye.

### Drawn blocks

Each block is drawn by a short script in `layout/` from the kit's `SG13_dev` PCells (`make layout` writes
`build/gds/BLOCK.gds`); `layout/kit.py` holds what the scripts share (placing a PCell, a via stack, a label, a row
of devices, the substrate tie ring). Matched devices are interdigitated or common-centroid with end dummies, each
block has one substrate tie ring and its PMOS in one n-well with its tap, and every port is labelled on metal in
the top cell. The pictures are drawn from the GDS by `layout/plot.py` (`make plot`). Each block's configuration
(`signoff/BLOCK.toml`, kind `analog`, including its copy of the locked `signoff/BLOCK.limits.toml`) runs DRC, LVS
and extraction and one bench with the block in place in the receiver's chain; the figures below are from
`signoff run signoff/BLOCK.toml` as `make check` runs it.

| block | picture | area | LVS | wiring extracted | its row, worst corner |
|---|---|---|---|---|---|
| `tia_core` | ![tia_core layout](doc/tia_core_layout.png) | 6882.7 um2 | 46 devices, 8 ports | 451.1 fF | `core_bw` 3.52 GHz at ss_hot (>= 3) |
| `postamp` | ![postamp layout](doc/postamp_layout.png) | 1313.3 um2 | 14 devices, 7 ports | 102.6 fF | `postamp_bw` 8.09 GHz at ss_hot (>= 6) |
| `obuf` | ![obuf layout](doc/obuf_layout.png) | 496.7 um2 | 9 devices, 8 ports | 37.2 fF | `buffer_bw` 5.44 GHz at ss_hot (>= 5.3) |
| `dcoc` | ![dcoc layout](doc/dcoc_layout.png) | 6088.4 um2 | 30 devices, 10 ports | 187.2 fF | `sink_range` 389 uA at ss_hot (>= 360) |
| `bias` | ![bias layout](doc/bias_layout.png) | 1639.7 um2 | 29 devices, 8 ports | 152.3 fF | `bias_currents` 3.38% at ff_hot (<= 5) |

Every block has zero DRC errors and LVS matched. In `tia_core` the dummy stage is the main stage's mirror image,
the halves of the two interleaved in every row, so both stages' nets span alike; the booster coupling MIMs sit
beside the M2 row and the dummy's photodiode MIM under the INR column. The post-amplifier's pair, its PMOS sources
and its loads are interleaved, the degeneration resistor and its two MIMs sit between the split tails, and each
load is two 1 um halves in parallel. The buffer's followers and sinks are interleaved about the sink's diode. In
`dcoc` the OTA pair and its mirror are ABBA with end dummies, the sink and its replica interleaved, and each sense
filter drawn as two halves interleaved with the other's. In `bias` the PMOS legs sit common-centroid with their
reference in two-finger units. A change the layout forced is in the block's cell file with its reason beside the
device.

The layout fault, the main stage's M2 gates drawn on the booster's bias (`tests/faults/m2_gate_on_booster_bias.patch`,
applied to `layout/tia_core.py` and the GDS remade), is caught by LVS in `signoff run signoff/tia_core.toml`. The
`core` bench places `tia_core` in the receiver's own chain, so the cancellation sinks set its operating point and
the post-amplifier loads it:

| corner | bandwidth | transimpedance at 100 MHz | peaking | source |
|---|---|---|---|---|
| tt | 3.94 GHz | 52.3 dBOhm | 0.36 dB | extracted core |
| ss_cold | 3.90 GHz | 53.1 dBOhm | 0.60 dB | extracted core |
| ss_hot | 3.52 GHz | 53.1 dBOhm | 0.34 dB | extracted core |
| ff_cold | 4.24 GHz | 53.3 dBOhm | 0.66 dB | extracted core |
| ff_hot | 4.05 GHz | 51.4 dBOhm | 0.20 dB | extracted core |

### Floorplan

![floorplan](doc/floorplan.png)

Nothing assembles the five layouts into one cell, so the nets between the blocks carry wire loads at the
`hairo_fe` level (`hairo_wires` in `cells/hairo_rx.sp`), sized from the floorplan that `layout/floorplan.py` draws
to scale from the blocks' outlines in their GDS (`make floorplan`): Metal3 wires 0.3 um wide at 66.3 aF/um to the
substrate, the two nets of each pair of equal length.

| net | length | wire load |
|---|---|---|
| `iin`, `inr` | 77.9 um | 5.17 fF each |
| `outa`, `outr` | 53.8 um | 3.56 fF each |
| `amp_p`, `amp_n` | 31.8 um | 2.11 fF each |
| `outp`, `outn` | 105.1 um | 6.97 fF each |
| `ib_core` | 11.1 um | 0.74 fF |
| `ib_pa` | 89.4 um | 5.93 fF |
| `ib_buf` | 115.7 um | 7.67 fF |
| `ib_dcoc` | 187.2 um | 12.41 fF |

Every bench that writes the chain out (`core`, `offset`, `loop`, the block benches, the model's fit) instances the
same `hairo_wires`. The `pd` line reaches four blocks but carries no signal, so it has no wire load.

## Limiting receiver

`hairo_lrx` (`cells/hairo_lrx.sp`) puts a limiting amplifier `la` behind the front end, which stays as signed off.
The one 100 uA reference enters `lrx_bias`, which passes a cascoded copy to the front end's own `iref` (within
-0.24 to +0.57% at every corner) and 20 uA to `la`. The amplifier is DC coupled to `outp`/`outn` and must take their
common mode, 0.28 V at ss_cold to 0.60 V at ff_hot, so its input is a pair of PMOS source followers, each in its own
well, which lift it by about 0.6 V. Eight NMOS stages follow. A plain resistively loaded pair reaches 10 to 12 GHz of
gain-bandwidth at ss_hot here (fT 23 to 32 GHz at gm/Id 10 to 8, `doc/runs/mos_sweep.txt`, `make design`), where
32 dB at 4 GHz over four to five stages asks about 22 GHz. Each stage therefore carries most of its current in PMOS
sources beside its rppd loads, cancels the next gate's Miller capacitance with cross-coupled MIM capacitors, and
each pair of stages is closed by a small feedback pair (active feedback) into a complex pole pair. An output stage
of 0.6 mA drives `dp`/`dn` into 50 fF a side. The tap for a detector is the second stage's output.

The offset loop (`la_offset`) senses `dp`/`dn` through rhigh resistors into a folded NMOS pair and charges a 5 pF
hold capacitor between the two gates of an injector, which sinks up to 40 uA differentially from the first stage's
outputs. The correction never acts at `outp`/`outn`, where it would fight the front end's own loop. With `pd` high
both plates of the capacitor float behind switches, so the correction is held through the power-down, and the
stages, the followers and the bias are off with `dp`/`dn` at `vdd`.

The rows are the project's own, in `signoff/hairo_lrx.toml` (kind models, the lock's five corners), with the front
end extracted as in `signoff/hairo.toml` and `la`, `la_offset` and `lrx_bias` on their schematics. The jitter is the
peak-to-peak spread of the zero crossings of v(dp, dn) against the pattern's bit clock (`hairo/jitter.py`), the input
capacitance Im(Y)/omega of either side from 1 to 5 GHz under a differential drive, through ammeters between the
front end's outputs and the amplifier's wire (`hairo/admittance.py`).

Figures per corner from `signoff run signoff/hairo_lrx.toml` (front end extracted, `la`, `la_offset` and `lrx_bias`
schematic), as the fresh-clone run of `.ci/run` gave them:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Front end's bandwidth at outp/outn, la as load | >= 3 GHz | 3.79 | 3.76 | 3.36 | 4.14 | 3.87 |
| Front end's peaking | <= 1.5 dB | 0.31 | 0.56 | 0.28 | 0.66 | 0.14 |
| Front end's step overshoot | <= 15% | 11.5 | 13.7 | 11.2 | 14.6 | 9.7 |
| Front end's step, second peak | <= 3% | 0.47 | 0.75 | 0.41 | 0.98 | 0.33 |
| v(IN) second peak | <= 10% | 2.7 | 5.6 | 2.2 | 8.6 | 1.3 |
| LA gain at 100 MHz | >= 32 dB | 42.4 | 45.8 | 40.2 | 49.2 | 37.9 |
| LA bandwidth | >= 4 GHz | 4.33 | 4.66 | 4.13 | 4.87 | 3.71 |
| LA input capacitance with its wire | <= 50 fF | 10.2 | 10.7 | 11.0 | 9.2 | 9.9 |
| Limited output swing, 100 uA pp | >= 300 mV | 583 | 615 | 624 | 703 | 574 |
| Eye at dp/dn, 100 uA pp | >= 250 mV | 558 | 594 | 584 | 651 | 562 |
| Jitter, 100 uA pp | <= 20 ps | 12.8 | 15.0 | 21.0 | 10.3 | 10.2 |
| Eye, 20 uA pp | >= 100 mV | 552 | 589 | 556 | 649 | 514 |
| Jitter, 20 uA pp | <= 30 ps | 15.1 | 16.9 | 24.8 | 11.7 | 10.4 |
| Jitter, 400 uA pp on its mean | <= 30 ps | 11.9 | 18.4 | 19.1 | 13.0 | 9.1 |
| Offset loop phase margin, 0 / 200 uA | >= 60 deg | 88 / 88 | 84 / 84 | 89 / 89 | 80 / 80 | 88 / 88 |
| Chain low cut-off, 0 / 200 uA | <= 1 MHz | 0.30 / 0.43 | 0.32 / 0.39 | 0.22 / 0.26 | 0.39 / 0.52 | 0.27 / 0.41 |
| Burst eye 3 us after pd falls, 0 / 200 uA | >= 250 mV | 557 / 557 | 585 / 583 | 582 / 570 | 643 / 643 | 562 / 562 |
| Chain current with pd high | <= 10 uA | 0.60 | 0.01 | 1.56 | 0.28 | 24.65 |
la_power {'tt': 4.05921}
lrx_jitter_8g {'ss_hot': 53.5687}

The output offset over the 40 mismatch samples at tt is -10.1 to 12.2 mV (mean +- 3 sigma, at most +-30), the
amplifier's power 4.06 mW at tt with `lrx_bias` (at most 4), and the whole chain draws 7.7 mW (`chain_mw` of the same run). The 20 and 100 uA
eyes are alike because the amplifier limits both. The front end's step overshoot inside the chain is 14.6% at
ff_cold against 15%, its thinnest row, where the locked `step` bench with 50 fF gives 13.7%.

Four rows are not met and stand in `signoff/pending`: the amplifier's power at tt (4.06 mW against 4), its
bandwidth at ff_hot, the jitter at ss_hot at 100 uA pp, and the chain's current with `pd` high at ff_hot, which is
the leakage of the amplifier's tails at 85 C. The bandwidth and the current are also missed at 1.08 V and 85 C:
3.46 GHz with ss devices and bcs passives and 3.74 GHz with ff devices and typical passives, and 21.7 uA with ff
devices and typical passives (`make crossings`, `doc/runs/crossings.txt`, schematic). Two ten-stage versions met
power, jitter and the off current, one losing the offset loop's gain and the other the bandwidth at the slow
corners (`doc/failures/la_corner_closure.rst`). The aim of 25 ps of jitter at 8 Gb/s is missed (53.6 ps at ss_hot,
stretch row, run at ss_hot only). The planted fault `tests/faults/la_stage_load_slip.patch` draws the stages' loads
a tenth as long; the row `la_gain` catches it at every corner. The detector (`los`) is not built yet.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc models through OSDI |
| IHP SG13G2 PDK under `$PDK_ROOT` | `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `rhigh`, `cap_cmim` |
| Python 3 with NumPy and pytest | the measurements in `hairo/` and their tests |
| KLayout's Python module in `$PYTHON_EXE` | the layout scripts in `layout/`, their pictures and the floorplan |
| KLayout, Magic and Netgen | signoff's DRC (the kit's KLayout deck), extraction and LVS of the drawn blocks |
| OpenVAF | compiles the Verilog-A model for ngspice |
| matplotlib (PyPI) | the datasheet's curves, `make datasheet` only, never in CI |

`signoff run` judges every row of `signoff/hairo.toml`, which includes the locked `signoff/hairo.limits.toml`, of
`signoff/tia_core.toml`, `signoff/postamp.toml`, `signoff/obuf.toml`, `signoff/dcoc.toml` and `signoff/bias.toml`,
each drawn block alone, of `signoff/hairo_op.toml`, which holds the headroom rows on the schematic, and of
`signoff/hairo_lrx.toml`, the limiting receiver's own rows.
Rows and parts not met yet are listed in `signoff/pending`, which `make check` prints. `.ci/run` installs what the
project needs and calls `make check`.

## Use

| command | what it does |
|---|---|
| `make typical` | the receiver at tt (transimpedance, bandwidth, noise, eye, power, booster step and loop), then the limiting receiver at tt (gains, bandwidths, input capacitance, eyes and jitter at dp/dn, power) |
| `make test` | the pytest cases, after setting up `build/venv` |
| `make layout` | draws every block, `build/gds/BLOCK.gds` |
| `make plot` | draws `doc/BLOCK_layout.png` from each GDS |
| `make floorplan` | draws `doc/floorplan.png` and prints the blocks' outlines and the wires between them |
| `make check` | the layout, the pytest cases, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make design` | design-time runs of the input stage, the loop's sign and the gm/Id and fT sweep of the MOS devices, written to `doc/runs` |
| `make crossings` | the front end's shortest benches and the limiting receiver's `lrx_ac` and `lrx_off` at the four crossings of the supply, temperature and corner ranges, written to `doc/runs/crossings.txt` |
| `make prbs` | writes the PRBS7 sources, `benches/prbs7.inc`, `benches/burst_prbs7.inc`, `design/prbs7_level.inc` and the limiting receiver's `benches/lrx_prbs7.inc`, `benches/lrx_prbs7_8g.inc` and `benches/lrx_burst_prbs7.inc` |
| `make model` | fits and compares the model at tt |
| `make records` | the long records on the model at every corner, written to `doc/runs/long_records.txt` |
| `make interface` | the interface figures on the drawn receiver, the load variants and the wake under 1 mA of light, written to `doc/runs` |
| `make datasheet` | the datasheet and its curves, from the last `signoff run` of each configuration |

`signoff sim signoff/hairo.toml BENCH --corner tt` runs one bench at one corner.

## Contents

| folder | contents |
|---|---|
| `cells/` | one block a file: `tia_core`, `dcoc`, `postamp`, `obuf`, `bias`, `la`, `la_offset`, `lrx_bias`; `hairo_rx.sp` holds `hairo_fe` and `hairo_rx`, `hairo_lrx.sp` holds `lrx_open` and `hairo_lrx` |
| `benches/` | ngspice decks: `ac`, `ac_light`, `noise`, `eye`, `loop`, `offset`, `power`, `step`, `powerup`, `supply`, `off`, `wake`, `burst`, `op`, and `core`, `postamp`, `obuf`, `dcoc`, `bias` for the drawn blocks; `lrx_*` for the limiting receiver |
| `model/` | the Verilog-A model and its fit |
| `hairo/` | measurements used as the benches' post scripts and by the design-time runs, and the PRBS writer |
| `tests/` | pytest cases; `tests/cases` holds hand-written broken inputs, `tests/faults` the planted faults |
| `design/` | design-time decks and configurations, the corner and crossing headers, and the runners behind `make design`, `make interface` and `make records` |
| `layout/` | one layout script a block, their shared primitives (`kit.py`), the picture script and the floorplan |
| `doc/` | the datasheet with its template, generator and curves, the interface figures, the design review, one note per design failure met, and the recorded design-time runs |
| `signoff/` | the configurations, the copied lock and the pending list |

## Ports of `hairo_rx`

| port | direction | function |
|---|---|---|
| `iin` | input | photodiode current; current into the pin raises v(outp) - v(outn) |
| `outp`, `outn` | output | differential output, 50 fF load each |
| `iref` | input | 100 uA reference current from a source at vdd |
| `pd` | input | power-down, CMOS level at vdd; high turns the receiver off |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

`hairo_fe` has the same ports plus `ctl` (the cancellation OTA output) and `sg` (the sink gate), which `hairo_rx`
joins and the loop bench opens with a Tian probe.

## Ports of `hairo_lrx`

| port | direction | function |
|---|---|---|
| `iin` | input | photodiode current; current into the pin raises v(dp) - v(dn) |
| `dp`, `dn` | output | limited differential output, 50 fF load each; at `vdd` with `pd` high |
| `iref` | input | 100 uA reference current from a source at vdd, the one reference of the chain |
| `pd` | input | power-down, CMOS level at vdd; high turns the front end and the limiting amplifier off |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

`lrx_open` has the same ports plus `ctl` (the offset loop's hold output) and `corr` (the injector's control), which
`hairo_lrx` joins and the `lrx_loop` bench opens with a Tian probe.
