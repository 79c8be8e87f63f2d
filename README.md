# HAIRO

HAIRO is an inductorless optical receiver front end for short-reach optical links, on IHP SG13G2 with the 1.2 V
`sg13_lv` MOS devices only. It turns a photodiode current into a differential voltage with 55 to 60 dBOhm of
transimpedance and about 4 GHz of bandwidth (schematic, see the results below) from one supply of 1.08 to 1.32 V, over -20 to 85 C.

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

Every figure below is from `signoff run signoff/hairo.toml` (as `make check` runs it) on the schematic, that is
transistors with estimated wire loads and no layout extracted yet. It covers the five corners of the specification,
with the 40-sample mismatch set at tt where a row has samples. The worst corner is the one that gave the figure.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | >= 50 dBOhm | 55.6 dBOhm | ff_hot | schematic | `signoff run` |
| -3 dB bandwidth | >= 3 GHz (stretch 4) | 3.84 GHz | ss_hot | schematic | `signoff run` |
| Peaking | <= 1.5 dB | 0.37 dB | ff_cold | schematic | `signoff run` |
| Input-referred noise, 10 MHz to 5 GHz | <= 2 uA rms (stretch 1.5) | 1.50 uA rms | ff_hot | schematic | `signoff run` |
| Eye, 5 Gb/s PRBS7, 100 uA pp, typical | >= 20 mV | 72.4 mV | tt | schematic | `signoff run` |
| Eye, every corner | >= 20 mV | 60.1 mV | ff_hot | schematic | `signoff run` |
| Eye, 40 mismatch samples | >= 20 mV | 68.3 mV | tt, sample 26 | schematic | `signoff run` |
| Cancellation loop phase margin, 0 and 200 uA | >= 60 deg | 90.1 deg | ff_cold, 200 uA | schematic | `signoff run` |
| Low cut-off, 0 and 200 uA | <= 1 MHz | 0.70 MHz | ff_cold, 200 uA | schematic | `signoff run` |
| Output offset, mean +- 3 sigma of 40 samples | within +-10 mV | -4.7 to 5.1 mV | tt | schematic | `signoff run` |
| Power, 1.2 V, 27 C, no light | <= 5 mW | 3.46 mW | tt | schematic | `signoff run` |
| Differential output after power-up, from 6 us, 0 and 200 uA | <= 10 mV | 1.04 mV | ss_hot, 200 uA | schematic | `signoff sim`, each corner |
| OTA output from the nearer rail after power-up, 0 and 200 uA | >= 100 mV | 288 mV | ss_hot, 200 uA | schematic | `signoff sim`, each corner |
| Model bandwidth against the transistors | <= 10% | not built | pending | model | none yet |

The stretch rows are missed at one corner each: the bandwidth at ss_hot (3.84 GHz against 4 GHz) and the noise at
ff_hot (1.505 uA against 1.5 uA). The project's own rows are listed in `signoff/hairo.toml` and all met: booster
settling, post-amplifier bandwidth, and the cancellation loop's filter pole against its crossover. Device headroom
and booster current are judged in `signoff/hairo_op.toml` and all met (`signoff run signoff/hairo_op.toml`). They
probe devices inside the input stage, which its extraction renumbers, and a capacitance-only extraction leaves DC
unchanged, so they stay on the schematic.

The power-up bench ramps the supply and the 100 uA reference from zero in 1 us under 0 or 200 uA of DC light and
runs for 20 us. Its output is judged from 6 us on, because the slowest case (ss_hot, 200 uA) stays within 10 mV
from 3.0 us and within 1 mV from 6.1 us. Both rows are bounded against zero and the rails, never against the run's
own final value, so a receiver that starts in a wrong state fails. Note that the photodiode model (100 fF and
20 Ohm) has no junction of its own: with light and no supply the input node rises to 5.4 to 5.8 V until the
sinks turn on during the ramp, where a real photodiode would clamp it at its forward voltage.

The whole `signoff run` took 53 s of wall time on 8 cores (6.5 minutes of CPU) before the power-up bench was added.
One eye run takes about 8 s of CPU at tt, timed on `signoff sim signoff/hairo.toml eye --corner tt --samples 0`.
One power-up run takes 3.5 s of ngspice time at tt (about 5 s of CPU with signoff's set-up and the post script), and
the bench runs ten times.

### Drawn core

The drawn core has its own configuration, `signoff/tia_core.toml` (kind `analog`), with one row on the core alone
(`core_bw`, at least 3 GHz from the photodiode current to v(outa) - v(outr)). Its `core` bench places `tia_core` in
the receiver's own chain, so the cancellation sinks set its operating point and the post-amplifier loads it. The
layout is not drawn yet, so the figures below are from `signoff sim signoff/tia_core.toml core --corner CORNER
--schematic`, one corner at a time.

| corner | bandwidth | transimpedance at 100 MHz | peaking | source |
|---|---|---|---|---|
| tt | 5.13 GHz | 52.3 dBOhm | 0.18 dB | schematic |
| ss_cold | 5.11 GHz | 53.2 dBOhm | 0.35 dB | schematic |
| ss_hot | 4.61 GHz | 53.2 dBOhm | 0.17 dB | schematic |
| ff_cold | 5.52 GHz | 53.3 dBOhm | 0.37 dB | schematic |
| ff_hot | 5.25 GHz | 51.4 dBOhm | 0.10 dB | schematic |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc models through OSDI |
| IHP SG13G2 PDK under `$PDK_ROOT` | `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `rhigh`, `cap_cmim` |
| Python 3 with NumPy and pytest | the measurements in `hairo/` and their tests |

`signoff run` judges every row of `signoff/hairo.toml`, which includes the locked `signoff/hairo.limits.toml`, and
of `signoff/hairo_op.toml`, which holds the headroom rows on the schematic.
Rows and parts not met or not built yet are listed in `signoff/pending`, so the verdict is `SIGNOFF OPEN` until they
are done. `.ci/run` installs what the project needs and calls `make check`.

## Use

| command | what it does |
|---|---|
| `make typical` | the receiver at tt: transimpedance, bandwidth, noise, eye, power, booster step and loop |
| `make check` | the pytest cases, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make design` | design-time runs of the input stage and the loop's sign, written to `doc/runs` |
| `make crossings` | the shortest benches at the four crossings of the supply, temperature and corner ranges, written to `doc/runs/crossings.txt` |
| `make prbs` | writes the eye's PRBS7 source, `benches/prbs7.inc` |

`signoff sim signoff/hairo.toml BENCH --corner tt` runs one bench at one corner.

## Contents

| folder | contents |
|---|---|
| `cells/` | one block a file: `tia_core`, `dcoc`, `postamp`, `obuf`, `bias`; `hairo_rx.sp` holds `hairo_fe` and `hairo_rx` |
| `benches/` | ngspice decks: `ac`, `noise`, `eye`, `loop`, `offset`, `power`, `step`, `powerup`, `op`, and `core` for the drawn core |
| `hairo/` | measurements used as the benches' post scripts, and the PRBS7 writer |
| `tests/` | pytest cases; `tests/cases` holds hand-written broken inputs, `tests/faults` the planted faults |
| `design/` | design-time decks, the corner and crossing headers and the runner behind `make design` |
| `doc/` | the design review, one note per design failure met, and the recorded design-time runs |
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
