# HAIRO

HAIRO is an inductorless optical receiver front end for short-reach optical links, on IHP SG13G2 with the 1.2 V
`sg13_lv` MOS devices only. It turns a photodiode current into a differential voltage with 52.7 to 56.4 dBOhm of
transimpedance and 3.23 to 4.03 GHz of bandwidth (every block drawn and extracted, see the results below) from one supply of 1.08 to
1.32 V, over -20 to 85 C.

The input stage is a common-gate feedforward transimpedance amplifier. A level-shifting NMOS (M2) senses the input
as a common-gate device and feeds a common-source booster (M3) that drives the gate of the common-gate input device
(M1), so the input sees 1/(gm1 (1 + A)) without the two stacked gate-source voltages of a regulated cascode (after
Alsheikhjader et al., the feedforward common-gate transimpedance amplifier with single PMOS loads in 65 nm CMOS,
sections 1.1 and 2.1). An identical dummy stage, its input loaded by a MIM copy of the photodiode, gives the
pseudo-differential reference. A DC cancellation loop senses the outputs and sinks the average photocurrent at the
input, a differential post-amplifier adds gain and source followers drive the outputs.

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
| -3 dB bandwidth | >= 3 GHz (stretch 4) | 3.23 GHz | ss_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Peaking | <= 1.5 dB | 0.28 dB | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Input-referred noise, 10 MHz to 5 GHz | <= 2 uA rms (stretch 1.5) | 1.63 uA rms | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Eye, 5 Gb/s PRBS7, 100 uA pp, typical | >= 20 mV | 49.7 mV | tt | extracted receiver | `signoff run signoff/hairo.toml` |
| Eye, every corner | >= 20 mV | 42.4 mV | ff_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Eye, 40 mismatch samples | >= 20 mV | 47.8 mV | tt, sample 40 | extracted receiver | `signoff run signoff/hairo.toml` |
| Cancellation loop phase margin, 0 and 200 uA | >= 60 deg | 91.0 deg | ff_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Low cut-off, 0 and 200 uA | <= 1 MHz | 0.48 MHz | ff_cold, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Output offset, mean +- 3 sigma of 40 samples | within +-10 mV | -4.6 to 5.5 mV | tt | extracted receiver | `signoff run signoff/hairo.toml` |
| Power, 1.2 V, 27 C, no light | <= 5 mW | 3.62 mW | tt | extracted receiver | `signoff run signoff/hairo.toml` |
| Overshoot of v(outp, outn) on a 10 uA, 30 ps step | <= 15% | 12.6% | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Second peak of v(outp, outn) past its final value | <= 3% | 0.78% | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Second peak of v(IN) past its final value | <= 10% | 8.15% | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| Supply rejection at v(outp, outn), 10 MHz to 5 GHz (project row) | >= 20 dB | 22.6 dB (164 uA/V at the input) | ff_cold | extracted receiver | `signoff run signoff/hairo.toml` |
| -3 dB bandwidth at 200 uA of DC light (project row) | >= 3 GHz | 3.14 GHz | ss_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Post-amplifier bandwidth in the receiver (project row) | >= 6 GHz | 7.51 GHz | ss_hot | extracted receiver | `signoff run signoff/hairo.toml` |
| Sense filter pole over the loop crossover (project row) | >= 5 | 9.70 | ff_cold, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Differential output after power-up, from 6 us, 0 and 200 uA (project row) | <= 10 mV | 2.11 mV | ss_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| OTA output from the nearer rail after power-up, 0 and 200 uA (project row) | >= 100 mV | 272 mV | ss_hot, 200 uA | extracted receiver | `signoff run signoff/hairo.toml` |
| Model bandwidth against the transistors | <= 10% | 1.20% | ff_cold | model | `signoff run signoff/hairo.toml` |
| Model transimpedance at 100 MHz (project row) | >= 50 dBOhm | 52.7 dBOhm | ff_hot | model | `signoff run signoff/hairo.toml` |
| Model bandwidth (project row) | >= 3 GHz | 3.20 GHz | ss_hot | model | `signoff run signoff/hairo.toml` |
| Drawn core alone, -3 dB bandwidth to v(outa, outr) | >= 3 GHz | 3.62 GHz | ss_hot | extracted core | `signoff run signoff/tia_core.toml` |
| Drawn post-amplifier alone, bandwidth | >= 6 GHz | 8.09 GHz | ss_hot | extracted post-amplifier | `signoff run signoff/postamp.toml` |
| Drawn buffer alone, bandwidth into 50 fF | >= 5.3 GHz | 5.49 GHz | ss_hot | extracted buffer | `signoff run signoff/obuf.toml` |
| Drawn loop alone, sink current at full control | >= 360 uA | 391 uA | ss_hot | extracted cancellation loop | `signoff run signoff/dcoc.toml` |
| Drawn bias alone, worst output error | <= 5% | 3.40% | ff_hot | extracted bias | `signoff run signoff/bias.toml` |
| M2 V_DS - V_dsat (project row) | >= 50 mV | 156 mV | ff_hot | schematic | `signoff run signoff/hairo_op.toml` |
| M4 V_DS - V_dsat (project row) | >= 0 mV | 35.8 mV | ss_cold | schematic | `signoff run signoff/hairo_op.toml` |
| Booster current I(M3) (project row) | <= 250 uA | 212 uA | ff_hot | schematic | `signoff run signoff/hairo_op.toml` |
| Post-amplifier tail V_DS - V_dsat (project row) | >= 0 mV | 26.9 mV | ss_hot | schematic | `signoff run signoff/hairo_op.toml` |
| Buffer sinks V_DS - V_dsat (project row) | >= 0 mV | 59.4 mV | ss_hot | schematic | `signoff run signoff/hairo_op.toml` |

Drawing every block cost bandwidth. With the core alone drawn the receiver gave 3.17 GHz at ss_hot; with all five
blocks drawn and the floorplan's wires added, 2.94 GHz, under the 3 GHz of row `bw`. The post-amplifier's pair is
now degenerated between split tails by 200 Ohm and two 62 fF MIMs, and the buffer's followers are 24 um wide:
3.23 GHz at ss_hot, 3.14 GHz under 200 uA of light, every binding row met. The 3.4 GHz aimed for the drawn
receiver is not reached and stands in `signoff/pending` as `bw_margin` with the three recorded attempts of
`doc/failures/drawn_receiver_bandwidth.rst` (3.36 GHz by resizing alone at 51.4 dBOhm, 3.33 GHz with larger MIMs
at 15.5% step overshoot at ff_cold). The degeneration costs the noise stretch row: 1.63 uA rms at ff_hot against
1.5 (1.42 uA before it), because the noise is referred through the transimpedance at 100 MHz that the resistor
lowers. The bandwidth stretch row (4 GHz) is missed at ss_hot. Both stretch rows are printed and do not gate.

The core is drawn as its own mirror image, main and dummy halves interleaved, so that each net of the dummy carries
its counterpart's wiring (IN 27.8 and INR 30.7 fF, OUTA 12.6 and OUTR 12.8, Y 12.4 and 12.3 fF in the extraction).
The supply rejection of v(outp, outn), a project row at every corner, is 22.6 dB at its worst (ff_cold, 3.6 GHz),
where the first drawing of the core gave 4.4 dB.

The project's own rows are listed in `signoff/hairo.toml` and all met. Device headroom and booster current are
judged in `signoff/hairo_op.toml` (`signoff run signoff/hairo_op.toml`): they probe devices inside the blocks,
which the extraction renumbers, and a capacitance-only extraction leaves DC unchanged, so they stay on the
schematic.

The power-up bench ramps the supply and the 100 uA reference from zero in 1 us under 0 or 200 uA of DC light and
runs for 20 us. Its output is judged from 6 us on. Both power-up rows are bounded against zero and the rails, never
against the run's own final value, so a receiver that starts in a wrong state fails. Note that the photodiode model
(100 fF and 20 Ohm) has no junction of its own: with light and no supply the input node rises above the supply
until the sinks turn on during the ramp, where a real photodiode would clamp it at its forward voltage.

The whole of `.ci/run` on a fresh clone, with an empty HOME, took 8 min 39 s of wall time on 8 cores (59 min of
CPU), with two other single-thread simulations sharing the machine; in it the rows of `signoff run
signoff/hairo.toml` took 440 s and its two faults 31 s. Each configuration ends `SIGNOFF PASS`, and the lock check passes.
The figures above and the datasheet's table come from `make check` in the working tree, whose values that run
repeats.

The full table of every row with its minimum, typical and maximum over the corners is in the datasheet,
[`doc/datasheet.md`](doc/datasheet.md), which `make datasheet` writes from the `spec/values.csv` of the last
`signoff run` of each configuration, with each figure's source taken from its configuration. The interface figures
a user of the IP needs (DC light range, output level and swing, supply rejection, the eye under overload, power by
block) are design-time runs on the drawn receiver described in [`doc/interface.rst`](doc/interface.rst) and made by
`make interface`.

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
| tt | 0.76% | 54.20 dBOhm (54.19) | 3.625 GHz (3.652) | 1.424 uA rms (1.426) |
| ss_cold | 0.85% | 55.42 dBOhm (55.43) | 3.626 GHz (3.657) | 1.274 uA rms (1.279) |
| ss_hot | 1.03% | 54.64 dBOhm (54.61) | 3.198 GHz (3.232) | 1.445 uA rms (1.454) |
| ff_cold | 1.20% | 56.36 dBOhm (56.43) | 3.982 GHz (4.031) | 1.297 uA rms (1.296) |
| ff_hot | 0.69% | 52.72 dBOhm (52.71) | 3.657 GHz (3.683) | 1.631 uA rms (1.629) |

The figures are from the `model` bench of `signoff run signoff/hairo.toml` (model, against the extracted
receiver, every block drawn). The model is small-signal: its outputs, sink and booster never limit, its loop is
fitted at 0 uA of light, and its output impedance holds for loads near 50 fF.

The model's circuit fault, `tests/faults/buffer_bias_leg_width.patch`, draws the buffer's bias leg a tenth as wide,
in `cells/bias.sp` and `layout/bias.py` alike, and its `build` remakes `build/gds/bias.gds`. The refitted model
follows the transistors, so `model_bw` cannot see it, and the row `model_bandwidth` catches it at every corner
(1.62 to 2.73 GHz against 3 GHz, model, `signoff run signoff/hairo.toml` faults).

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
| `tia_core` | ![tia_core layout](doc/tia_core_layout.png) | 5847.6 um2 | 31 devices, 7 ports | 333.2 fF | `core_bw` 3.62 GHz at ss_hot (>= 3) |
| `postamp` | ![postamp layout](doc/postamp_layout.png) | 1313.3 um2 | 14 devices, 7 ports | 102.6 fF | `postamp_bw` 8.09 GHz at ss_hot (>= 6) |
| `obuf` | ![obuf layout](doc/obuf_layout.png) | 454.0 um2 | 5 devices, 7 ports | 31.2 fF | `buffer_bw` 5.49 GHz at ss_hot (>= 5.3) |
| `dcoc` | ![dcoc layout](doc/dcoc_layout.png) | 6797.2 um2 | 24 devices, 9 ports | 192.2 fF | `sink_range` 391 uA at ss_hot (>= 360) |
| `bias` | ![bias layout](doc/bias_layout.png) | 1451.5 um2 | 16 devices, 7 ports | 123.5 fF | `bias_currents` 3.40% at ff_hot (<= 5) |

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
| tt | 4.06 GHz | 52.3 dBOhm | 0.24 dB | extracted core |
| ss_cold | 4.00 GHz | 53.1 dBOhm | 0.42 dB | extracted core |
| ss_hot | 3.62 GHz | 53.1 dBOhm | 0.21 dB | extracted core |
| ff_cold | 4.36 GHz | 53.3 dBOhm | 0.48 dB | extracted core |
| ff_hot | 4.19 GHz | 51.4 dBOhm | 0.13 dB | extracted core |

### Floorplan

![floorplan](doc/floorplan.png)

Nothing assembles the five layouts into one cell, so the nets between the blocks carry wire loads at the
`hairo_fe` level (`hairo_wires` in `cells/hairo_rx.sp`), sized from the floorplan that `layout/floorplan.py` draws
to scale from the blocks' outlines in their GDS (`make floorplan`): Metal3 wires 0.3 um wide at 66.3 aF/um to the
substrate, the two nets of each pair of equal length.

| net | length | wire load |
|---|---|---|
| `iin`, `inr` | 68.5 um | 4.54 fF each |
| `outa`, `outr` | 53.0 um | 3.51 fF each |
| `amp_p`, `amp_n` | 31.8 um | 2.11 fF each |
| `outp`, `outn` | 105.1 um | 6.97 fF each |
| `ib_core` | 10.3 um | 0.69 fF |
| `ib_pa` | 87.8 um | 5.82 fF |
| `ib_buf` | 114.1 um | 7.57 fF |
| `ib_dcoc` | 185.6 um | 12.31 fF |

Every bench that writes the chain out (`core`, `offset`, `loop`, the block benches, the model's fit) instances the
same `hairo_wires`.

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
each drawn block alone, and of `signoff/hairo_op.toml`, which holds the headroom rows on the schematic.
Rows and parts not met yet are listed in `signoff/pending`, which `make check` prints. `.ci/run` installs what the
project needs and calls `make check`.

## Use

| command | what it does |
|---|---|
| `make typical` | the receiver at tt: transimpedance, bandwidth, noise, eye, power, booster step and loop |
| `make layout` | draws every block, `build/gds/BLOCK.gds` |
| `make plot` | draws `doc/BLOCK_layout.png` from each GDS |
| `make floorplan` | draws `doc/floorplan.png` and prints the blocks' outlines and the wires between them |
| `make check` | the layout, the pytest cases, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make design` | design-time runs of the input stage and the loop's sign, written to `doc/runs` |
| `make crossings` | the shortest benches at the four crossings of the supply, temperature and corner ranges, written to `doc/runs/crossings.txt` |
| `make prbs` | writes the eye's PRBS7 sources, `benches/prbs7.inc` and `design/prbs7_level.inc` |
| `make model` | fits and compares the model at tt |
| `make records` | the long records on the model at every corner, written to `doc/runs/long_records.txt` |
| `make interface` | the interface figures on the drawn receiver and the load variants, written to `doc/runs` |
| `make datasheet` | the datasheet and its curves, from the last `signoff run` of each configuration |

`signoff sim signoff/hairo.toml BENCH --corner tt` runs one bench at one corner.

## Contents

| folder | contents |
|---|---|
| `cells/` | one block a file: `tia_core`, `dcoc`, `postamp`, `obuf`, `bias`; `hairo_rx.sp` holds `hairo_fe` and `hairo_rx` |
| `benches/` | ngspice decks: `ac`, `ac_light`, `noise`, `eye`, `loop`, `offset`, `power`, `step`, `powerup`, `supply`, `op`, and `core`, `postamp`, `obuf`, `dcoc`, `bias` for the drawn blocks |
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
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

`hairo_fe` has the same ports plus `ctl` (the cancellation OTA output) and `sg` (the sink gate), which `hairo_rx`
joins and the loop bench opens with a Tian probe.
