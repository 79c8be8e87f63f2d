# HAIRO

HAIRO is an inductorless optical receiver front end for short-reach optical links, on IHP SG13G2 with the 1.2 V
`sg13_lv` MOS devices only. It turns a photodiode current into a differential voltage with 55 to 60 dBOhm of
transimpedance and 3.2 to 3.9 GHz of bandwidth (extracted core, see the results below) from one supply of 1.08 to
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
In `signoff/hairo.toml` and `signoff/tia_core.toml` the input stage (`tia_core`) is drawn and extracted (capacitance
only) and the other blocks are on the schematic with their estimated wire loads; `signoff/hairo_op.toml` keeps every
block on the schematic. Each run covers the five corners of the specification, with the 40-sample mismatch set at
tt where a row has samples. The worst corner is the one that gave the figure.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | >= 50 dBOhm | 55.5 dBOhm | ff_hot | extracted core | `signoff run signoff/hairo.toml` |
| -3 dB bandwidth | >= 3 GHz (stretch 4) | 3.17 GHz | ss_hot | extracted core | `signoff run signoff/hairo.toml` |
| Peaking | <= 1.5 dB | 0.37 dB | ff_cold | extracted core | `signoff run signoff/hairo.toml` |
| Input-referred noise, 10 MHz to 5 GHz | <= 2 uA rms (stretch 1.5) | 1.48 uA rms | ff_hot | extracted core | `signoff run signoff/hairo.toml` |
| Eye, 5 Gb/s PRBS7, 100 uA pp, typical | >= 20 mV | 70.4 mV | tt | extracted core | `signoff run signoff/hairo.toml` |
| Eye, every corner | >= 20 mV | 58.9 mV | ff_hot | extracted core | `signoff run signoff/hairo.toml` |
| Eye, 40 mismatch samples | >= 20 mV | 66.8 mV | tt, sample 22 | extracted core | `signoff run signoff/hairo.toml` |
| Cancellation loop phase margin, 0 and 200 uA | >= 60 deg | 90.1 deg | ff_cold, 200 uA | extracted core | `signoff run signoff/hairo.toml` |
| Low cut-off, 0 and 200 uA | <= 1 MHz | 0.69 MHz | ff_cold, 200 uA | extracted core | `signoff run signoff/hairo.toml` |
| Output offset, mean +- 3 sigma of 40 samples | within +-10 mV | -4.6 to 5.2 mV | tt | extracted core | `signoff run signoff/hairo.toml` |
| Power, 1.2 V, 27 C, no light | <= 5 mW | 3.50 mW | tt | extracted core | `signoff run signoff/hairo.toml` |
| Differential output after power-up, from 6 us, 0 and 200 uA | <= 10 mV | 1.03 mV | ss_hot, 200 uA | extracted core | `signoff run signoff/hairo.toml` |
| OTA output from the nearer rail after power-up, 0 and 200 uA | >= 100 mV | 288 mV | ss_hot, 200 uA | extracted core | `signoff run signoff/hairo.toml` |
| Overshoot of v(outp, outn) on a 10 uA, 30 ps step | <= 15% | 8.93% | ff_cold | extracted core | `signoff run signoff/hairo.toml` |
| Second peak of v(outp, outn) past its final value | <= 3% | 0.48% | ff_cold | extracted core | `signoff run signoff/hairo.toml` |
| Second peak of v(IN) past its final value | <= 10% | 6.79% | ff_cold | extracted core | `signoff run signoff/hairo.toml` |
| Post-amplifier bandwidth (project row) | >= 6 GHz | 6.99 GHz | ss_hot | extracted core | `signoff run signoff/hairo.toml` |
| Sense filter pole over the loop crossover (project row) | >= 5 | 6.81 | ff_cold, 200 uA | extracted core | `signoff run signoff/hairo.toml` |
| Drawn core alone, -3 dB bandwidth | >= 3 GHz | 3.60 GHz | ss_hot | extracted core | `signoff run signoff/tia_core.toml` |
| M2 V_DS - V_dsat (project row) | >= 50 mV | 157 mV | ff_hot | schematic | `signoff run signoff/hairo_op.toml` |
| M4 V_DS - V_dsat (project row) | >= 0 mV | 35.6 mV | ss_cold | schematic | `signoff run signoff/hairo_op.toml` |
| Booster current I(M3) (project row) | <= 250 uA | 212 uA | ff_hot | schematic | `signoff run signoff/hairo_op.toml` |
| Post-amplifier tail V_DS - V_dsat (project row) | >= 0 mV | 39.4 mV | ss_hot | schematic | `signoff run signoff/hairo_op.toml` |
| Buffer sinks V_DS - V_dsat (project row) | >= 0 mV | 24.0 mV | ss_hot | schematic | `signoff run signoff/hairo_op.toml` |
| -3 dB bandwidth at 200 uA of DC light (project row) | >= 3 GHz | 3.08 GHz | ss_hot | extracted core | `signoff run signoff/hairo.toml` |
| Model bandwidth against the transistors | <= 10% | 0.78% | ff_cold | model | `signoff run signoff/hairo.toml` |
| Model transimpedance at 100 MHz (project row) | >= 50 dBOhm | 55.5 dBOhm | ff_hot | model | `signoff run signoff/hairo.toml` |
| Model bandwidth (project row) | >= 3 GHz | 3.15 GHz | ss_hot | model | `signoff run signoff/hairo.toml` |

Drawing the core cost bandwidth: 3.84 GHz at ss_hot on the schematic with estimated wire loads (`signoff run
signoff/hairo.toml` before `tia_core` had its layout), 3.17 GHz with the core extracted (every other corner 3.56 to 3.90 GHz). The row's limit of 3 GHz is met; the 3.6 GHz margin set for
the drawn core is not, and stands in `signoff/pending` as `bw_margin` with the three layout attempts recorded in
`doc/failures/extracted_bandwidth.rst`. The bandwidth stretch row (4 GHz) is missed at ss_hot for the same reason;
the noise stretch row (1.5 uA) is met at every corner with the core extracted. The project's own rows are listed in
`signoff/hairo.toml` and all met: booster settling, post-amplifier bandwidth, the bandwidth under 200 uA of DC light,
the cancellation loop's filter pole against its crossover, the power-up rows and the model's own transimpedance and
bandwidth. Device headroom and booster current are judged in
`signoff/hairo_op.toml` and all met (`signoff run signoff/hairo_op.toml`). They probe devices inside the input
stage, which its extraction renumbers, and a capacitance-only extraction leaves DC unchanged, so they stay on the
schematic.

The power-up bench ramps the supply and the 100 uA reference from zero in 1 us under 0 or 200 uA of DC light and
runs for 20 us. Its output is judged from 6 us on, because the slowest case (ss_hot, 200 uA, schematic, `signoff sim signoff/hairo.toml powerup --corner ss_hot
--schematic`) stays
within 10 mV from 3.0 us and within 1 mV from 6.1 us. Both rows are bounded against zero and the rails, never
against the run's own final value, so a receiver that starts in a wrong state fails. Note that the photodiode model
(100 fF and 20 Ohm) has no junction of its own: with light and no supply the input node rises to 5.4 to 5.8 V until
the sinks turn on during the ramp, where a real photodiode would clamp it at its forward voltage.

The whole of `.ci/run` on a fresh clone, with an empty HOME, took 216 s of wall time on 8 cores, of which the
simulations of `signoff run signoff/hairo.toml` took 177 s and its two faults 12 s. Each configuration ends
`SIGNOFF PASS`, and the lock check passes. The figures above and the datasheet's table come from that run and an
earlier one of 203 s, whose values are the same.

The full table of every row with its minimum, typical and maximum over the corners is in the datasheet,
[`doc/datasheet.md`](doc/datasheet.md), which `make datasheet` writes from the `spec/values.csv` of the last
`signoff run` of each configuration, with each figure's source taken from its configuration. The interface figures
a user of the IP needs (DC light range, output level and swing, supply rejection, the eye under overload, power by
block) are design-time runs on the extracted core described in [`doc/interface.rst`](doc/interface.rst) and made by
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
the receiver's chain through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (so with the core extracted), fits every
parameter from those block runs, compiles the model, simulates it in the set-up of the `ac` and `noise` benches,
and simulates the transistor receiver's AC in the same run. It takes about 7 s of CPU a corner.

| corner | bandwidth error | model Zt (transistors) | model bandwidth (transistors) | model noise (transistors) |
|---|---|---|---|---|
| tt | 0.36% | 57.17 dBOhm (57.15) | 3.576 GHz (3.589) | 1.299 uA rms (1.296) |
| ss_cold | 0.43% | 58.47 dBOhm (58.47) | 3.549 GHz (3.565) | 1.164 uA rms (1.159) |
| ss_hot | 0.64% | 57.43 dBOhm (57.39) | 3.149 GHz (3.169) | 1.323 uA rms (1.323) |
| ff_cold | 0.78% | 59.70 dBOhm (59.74) | 3.865 GHz (3.896) | 1.170 uA rms (1.161) |
| ff_hot | 0.42% | 55.55 dBOhm (55.53) | 3.644 GHz (3.659) | 1.485 uA rms (1.482) |

The figures are from `signoff sim signoff/hairo.toml model --corner CORNER -j 2` (model, against the extracted
core). The model is small-signal: its outputs, sink and booster never limit, its loop is fitted at 0 uA of light,
and its output impedance holds for loads near 50 fF.

The model's circuit fault, `tests/faults/buffer_bias_leg_width.patch`, draws the buffer's bias leg a tenth as wide.
The refitted model follows the transistors within 3%, so `model_bw` cannot see it, and the row `model_bandwidth`
catches it at every corner (1.7 to 2.6 GHz against 3 GHz, model, `signoff sim signoff/hairo.toml model --corner
CORNER -j 2` on a patched copy).

The records too long for CI run on the model: `make records` writes `doc/runs/long_records.txt` (PRBS15 with the
model's noise for the eye, the bathtub and the sensitivity at a bit error ratio of 1e-12, and baseline wander under
long runs of equal bits), summarised in the datasheet. The sensitivity at a bit error ratio of 1e-12 is 17.2 to
22.1 uA peak-to-peak over the corners (worst at ff_hot, model), and a run of 1000 equal bits halves the eye.

### Drawn core

![tia_core layout](doc/tia_core_layout.png)

`layout/tia_core.py` draws `tia_core` from the kit's `SG13_dev` PCells (`make layout` writes
`build/gds/tia_core.gds`); the picture above is drawn from that GDS by `layout/plot.py` (`make plot`). From top to
bottom: the PMOS mirror row in one n-well with its tap, the rppd loads, the level shifters M2, the input devices M1,
the boosters M3 with their mirror and replica, the sinks M4 with theirs, and the tail row of degeneration and bias
resistors. Main and dummy are interleaved ABBA about the centre line in every row, with end dummies, and one
substrate tie ring surrounds the cell. The booster coupling MIMs sit beside the M2 row, the bias resistors outside
the metal-3 columns, and the dummy's photodiode MIM under the INR column. X, OUT, Y and IN take the metal-2 tracks
nearest their pins, with a free track between them and any other net.

The layout forced these changes into `cells/tia_core.sp`, each with its reason beside the device: M3 in ten 1 um
fingers (was nine) so that main and dummy interleave; the degeneration, replica and bias resistors in three
bends; each load as two halves in parallel, one on either side of the centre line; resistor lengths on the drawing
grid.

`signoff run signoff/tia_core.toml` (kind `analog`): zero DRC errors, LVS matched (31 devices and 7 ports), a core
area of 5981.8 um2 and 293.5 fF of wiring capacitance. The layout fault, the main stage's M1 gates drawn on the
dummy's net (`tests/faults/m2_gate_on_booster_bias.patch`, applied to `layout/tia_core.py` and the GDS remade), is
caught by LVS. Its `core` bench places `tia_core` in the receiver's own chain, so the cancellation sinks set its
operating point and the post-amplifier loads it; its one row, `core_bw`, is at least 3 GHz from the photodiode
current to v(outa) - v(outr).

| corner | bandwidth | transimpedance at 100 MHz | peaking | source |
|---|---|---|---|---|
| tt | 4.03 GHz | 52.3 dBOhm | 0.18 dB | extracted core |
| ss_cold | 3.99 GHz | 53.1 dBOhm | 0.26 dB | extracted core |
| ss_hot | 3.60 GHz | 53.1 dBOhm | 0.11 dB | extracted core |
| ff_cold | 4.33 GHz | 53.3 dBOhm | 0.36 dB | extracted core |
| ff_hot | 4.16 GHz | 51.4 dBOhm | 0.10 dB | extracted core |

On the schematic with its estimated wire loads the same bench gave 4.61 GHz at ss_hot (`signoff sim
signoff/tia_core.toml core --corner ss_hot --schematic`, before the layout changes to `cells/tia_core.sp`).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc models through OSDI |
| IHP SG13G2 PDK under `$PDK_ROOT` | `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `rhigh`, `cap_cmim` |
| Python 3 with NumPy and pytest | the measurements in `hairo/` and their tests |
| KLayout's Python module in `$PYTHON_EXE` | the layout script `layout/tia_core.py` and its picture |
| KLayout, Magic and Netgen | signoff's DRC (the kit's KLayout deck), extraction and LVS of the drawn core |
| OpenVAF | compiles the Verilog-A model for ngspice |
| matplotlib (PyPI) | the datasheet's curves, `make datasheet` only, never in CI |

`signoff run` judges every row of `signoff/hairo.toml`, which includes the locked `signoff/hairo.limits.toml`, of
`signoff/tia_core.toml`, the drawn core alone, and of `signoff/hairo_op.toml`, which holds the headroom rows on the
schematic.
Rows and parts not met yet are listed in `signoff/pending`, which `make check` prints. `.ci/run` installs what the
project needs and calls `make check`.

## Use

| command | what it does |
|---|---|
| `make typical` | the receiver at tt: transimpedance, bandwidth, noise, eye, power, booster step and loop |
| `make layout` | draws the input stage, `build/gds/tia_core.gds` |
| `make plot` | draws `doc/tia_core_layout.png` from that GDS |
| `make check` | the layout, the pytest cases, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make design` | design-time runs of the input stage and the loop's sign, written to `doc/runs` |
| `make crossings` | the shortest benches at the four crossings of the supply, temperature and corner ranges, written to `doc/runs/crossings.txt` |
| `make prbs` | writes the eye's PRBS7 sources, `benches/prbs7.inc` and `design/prbs7_level.inc` |
| `make model` | fits and compares the model at tt |
| `make records` | the long records on the model at every corner, written to `doc/runs/long_records.txt` |
| `make interface` | the interface figures on the extracted core and the load variants, written to `doc/runs` |
| `make datasheet` | the datasheet and its curves, from the last `signoff run` of each configuration |

`signoff sim signoff/hairo.toml BENCH --corner tt` runs one bench at one corner.

## Contents

| folder | contents |
|---|---|
| `cells/` | one block a file: `tia_core`, `dcoc`, `postamp`, `obuf`, `bias`; `hairo_rx.sp` holds `hairo_fe` and `hairo_rx` |
| `benches/` | ngspice decks: `ac`, `ac_light`, `noise`, `eye`, `loop`, `offset`, `power`, `step`, `powerup`, `op`, and `core` for the drawn core |
| `model/` | the Verilog-A model and its fit |
| `hairo/` | measurements used as the benches' post scripts and by the design-time runs, and the PRBS writer |
| `tests/` | pytest cases; `tests/cases` holds hand-written broken inputs, `tests/faults` the planted faults |
| `design/` | design-time decks and configurations, the corner and crossing headers, and the runners behind `make design`, `make interface` and `make records` |
| `layout/` | the layout script of `tia_core` and the script that draws its picture |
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
