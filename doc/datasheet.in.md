# HAIRO receiver front end

HAIRO is an inductorless optical receiver front end for short-reach optical links, on IHP SG13G2 with the 1.2 V
`sg13_lv` MOS devices only. It converts the current of an external photodiode into a differential output voltage.

The input stage is a common-gate feedforward transimpedance amplifier. A level-shifting NMOS (M2) senses the input
as a common-gate device and feeds a common-source booster (M3), which drives the gate of the common-gate input
device (M1). The input therefore sees 1/(gm1 (1 + A)) without the two stacked gate-source voltages of a regulated
cascode (after Alsheikhjader et al., the feedforward common-gate transimpedance amplifier with single PMOS loads in
65 nm CMOS, sections 1.1 and 2.1). An identical dummy stage, whose input is loaded by a MIM copy of the photodiode,
provides the pseudo-differential reference. A DC cancellation loop senses the outputs and sinks the average
photocurrent at the input. A differential post-amplifier adds gain, and source followers drive the outputs. Every
block is biased from one external reference current through cascoded mirrors.

## Ports

The top cell is `hairo_rx` in `cells/hairo_rx.sp`.

| Port | Direction | Function |
|---|---|---|
| `iin` | input | photodiode current; current into the pin raises v(outp) - v(outn) |
| `outp`, `outn` | output | differential output |
| `iref` | input | reference current, from a source at `vdd` |
| `vdd` | supply | core supply |
| `vss` | supply | ground |

`hairo_fe` has the same ports plus `ctl` (the cancellation OTA output) and `sg` (the sink gate). In `hairo_rx` the
two are joined, and the loop testbench opens them with a Tian probe.

## Block diagram

```
 photodiode ─► iin ─► tia_stage (main) ── outa ─┐
 cmim copy  ─► inr ─► tia_stage (dummy) ─ outr ─┤  tia_core
                                                ▼
                         postamp (NMOS pair, rppd ∥ PMOS loads) ─► obuf (NMOS followers) ─► outp, outn
                                                                                               │
        sink at iin ◄── sg ═ ctl ◄── dcoc (RC low-pass, two-stage Miller OTA) ◄────────────────┘
        replica sink at inr
  iref ─► bias (cascoded mirrors) ─► ib_core, ib_pa, ib_buf, ib_dcoc
```

| Block | Cell | Function |
|---|---|---|
| Input stage and dummy | `tia_core` | feedforward common-gate stages, main and dummy, drawn common-centroid |
| Cancellation loop | `dcoc` | sense low-pass, two-stage Miller OTA, input and replica sinks |
| Post-amplifier | `postamp` | NMOS differential pair with rppd loads beside PMOS current sources |
| Output buffer | `obuf` | NMOS source followers |
| Bias | `bias` | cascoded mirror legs from `iref` |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd` | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Photodiode | current source with 100 fF and 20 Ohm in series |
| Load | 50 fF on each output |
| Reference current `iref` | 100 uA |

The rows below are judged at the following corners. Resistors and capacitors are the kit's best-case (bcs) or
worst-case (wcs) passives.

<!-- corners -->

## Characteristics

The input stage `tia_core` is simulated from its extracted layout (capacitance only) in every testbench of the
receiver, and the other blocks from their schematics with estimated wire loads. Such figures are marked
"extracted core". The headroom rows probe devices inside the input stage, which the extraction renumbers, so they
are judged on the schematics of every block and are marked "schematic". A figure marked "model" comes from the
Verilog-A model.

Min and max are taken over every corner and, where the conditions name mismatch samples, over those samples. Typ
is the figure at the typical corner without mismatch, and reads not run for a row that is simulated under
mismatch alone. Worst at names the point whose figure lies nearest its limit. A row marked open is listed in
`signoff/pending` with the reason shown. A stretch row is printed and gates nothing.

<!-- rows -->

## Performance curves

The curves come from single-corner runs of `signoff sim` on `signoff/hairo.toml`, with the input stage extracted.
They are drawn by `doc/plots.py` (`make datasheet`).

![Transimpedance against frequency](zt.png)

Transimpedance v(outp, outn) over the photodiode current at every corner, extracted core, from
`signoff sim signoff/hairo.toml ac --corner CORNER -j 2`.

![Output noise density](noise.png)

Differential output noise density at every corner, extracted core, from
`signoff sim signoff/hairo.toml noise --corner CORNER -j 2`.

![Eye diagrams](eye.png)

Differential output under the 5 Gb/s PRBS7 pattern at tt and at the worst corner of the `eye` row, extracted core,
from `signoff sim signoff/hairo.toml eye --corner CORNER --samples 0 -j 2`.

![Cancellation loop gain](loop.png)

Gain of the cancellation loop at tt with 0 and 200 uA of DC photocurrent, from the Tian probe between `ctl` and
`sg`, extracted core, from `signoff sim signoff/hairo.toml loop --corner tt -j 2`.

![tia_core layout](tia_core_layout.png)

Layout of the input stage and its dummy, drawn by `layout/plot.py` from `build/gds/tia_core.gds` (`make plot`).

## Interface figures

The figures below are design-time runs on the transistors with the input stage extracted, made by `make interface`
through `signoff sim` on `design/interface.toml`. `doc/interface.rst` describes each method and gives every corner,
and each record in `doc/runs` names the command that made it.

| Figure | Conditions | Value | Record |
|---|---|---|---|
| DC light over which the offset stays within +-10 mV | tt / ss_cold / ss_hot / ff_cold / ff_hot | 610 / 378 / 350 / 801 / 825 uA | `doc/runs/light_range.txt` |
| Bandwidth under DC light | ss_hot, 0 / 200 / 340 uA | 3.17 / 3.08 / 2.92 GHz | `doc/runs/light_range.txt` |
| Output common mode, at rest | ss_cold to ff_hot | 0.25 to 0.56 V (0.40 V at tt) | `doc/runs/output_swing.txt` |
| Single-ended swing at 1 dB compression | every corner | at least 204 mV pp (ss_hot, `outp`) | `doc/runs/output_swing.txt` |
| Differential supply rejection, 10 MHz to 5 GHz | tt, no mismatch | at least 9.8 dB (at 3.6 GHz); 30.3 dB at 100 MHz | `doc/runs/supply_rejection.txt` |
| Eye at 500 uA / 1 mA peak-to-peak | tt | 338 / 562 mV | `doc/runs/overload_eye.txt` |
| Eye at 500 uA / 1 mA peak-to-peak | ss_cold | 374 / 531 mV, centre at 24 mV at 1 mA | `doc/runs/overload_eye.txt` |

The cancellation sink leaves saturation at 94 uA of DC light at ss_hot and loads the input from there on, so the
bandwidth falls with the light. It is held at 3 GHz or more up to 200 uA at every corner by the row `bw_light`, and
falls below 3 GHz between 200 and 340 uA at ss_hot. The loop itself keeps the offset nulled until its OTA output
reaches the supply.

The supply rejection of the drawn core is lower than the schematic's above 2 GHz (29.5 dB worst on the schematic).
The dummy stage's nets carry more wiring capacitance than the main stage's, because the main stage's nets were
given the shortest tracks, so a supply signal no longer reaches both sides alike.

## Long records

The records too long for CI run on the Verilog-A model, fitted at each corner by the `model` bench (model). `make
records` drives it with a 5 Gb/s PRBS15 photocurrent (32767 bits, 100 uA peak-to-peak, 30 ps edges, starting at the
pattern's mean) and adds the model's own input noise density as a seeded Gaussian current at `iin`, cut at
20 GHz. Q is the distance between the means of the sampled ones and zeros over the sum of their standard
deviations, and the bit error ratio is erfc(Q / sqrt 2) / 2. The sensitivity is the peak-to-peak current at which
the best Q reaches 7.03 (a bit error ratio of 1e-12), found by scaling the noiseless record and adding the
noise-only one, which the linear model allows. The record is `doc/runs/long_records.txt`.

| Corner | Eye with noise (mV) | Output noise (mV rms) | Best Q at 100 uA | Bathtub width at 1e-12 (UI) | Sensitivity at 1e-12 (uA pp) |
|---|---|---|---|---|---|
| tt | 63.1 | 0.98 | 30.1 | 0.50 | 19.2 |
| ss_cold | 73.3 | 1.01 | 30.0 | 0.48 | 17.2 |
| ss_hot | 65.5 | 1.02 | 32.0 | 0.40 | 19.3 |
| ff_cold | 84.5 | 1.18 | 27.2 | 0.53 | 17.5 |
| ff_hot | 52.0 | 0.94 | 28.3 | 0.53 | 22.1 |

The sensitivity is worst at ff_hot, 22.1 uA peak-to-peak, where the transimpedance is lowest. The bathtub is
narrowest at ss_hot, where the bandwidth is lowest. The model is small-signal, so these figures hold for inputs
well below the overload levels of the interface figures, and the photocurrent's shot noise is not included.

Baseline wander is shown by runs of equal bits after a settled PRBS7 pattern, without noise. The drift is the
change of the sampled level over the run as a share of the settled swing, and the eye is taken about zero (the
threshold of a differential slicer) over the 100 bits after the run.

| Corner | Low cut-off (MHz) | Drift over 72 / 1000 / 4000 bits (%) | Eye after 72 / 1000 / 4000 bits (mV) |
|---|---|---|---|
| tt | 0.33 | 0.45 / 9.4 / 17.0 | 67.0 / 32.5 / 6.2 |
| ss_cold | 0.37 | 0.84 / 11.9 / 20.3 | 77.0 / 35.2 / 5.3 |
| ss_hot | 0.23 | 0.36 / 6.3 / 12.8 | 69.6 / 36.5 / 9.7 |
| ff_cold | 0.46 | 0.36 / 14.3 / 22.5 | 89.0 / 37.5 / 3.9 |
| ff_hot | 0.28 | 0.12 / 8.2 / 14.9 | 56.1 / 28.2 / 6.9 |

After a run of 72 equal bits the eye is within 5% of its settled opening. A run of 1000 bits halves it and one of
4000 bits nearly closes it, because the cancellation loop takes a long run for DC light, so a line code that bounds
the run length must be used. The drift is smaller than a first-order high-pass at the low cut-off would give (16.8% over 1000 bits at tt),
because the loop's response is not first order.

## Area and power by block

Only the input stage is drawn. Its area is the LVS figure of `signoff run signoff/tia_core.toml`, and its wiring
capacitance the extraction's. The other blocks are schematics with estimated wire loads and have no area yet.
Power is from `make block-power` at tt, 1.2 V, with no light (extracted core); the cancellation sinks take their
current from the input stage and are counted there.

| Block | Area (um2) | Current (uA) | Power (mW) |
|---|---|---|---|
| `tia_core` | 5981.8 (293.5 fF of wiring) | 1424 | 1.709 |
| `postamp` | not drawn | 714 | 0.857 |
| `obuf` | not drawn | 575 | 0.689 |
| `bias` | not drawn | 81 | 0.097 |
| `dcoc` | not drawn | 23 | 0.028 |
| reference input (bench source) | | 100 | 0.120 |
| total | | 2917 | 3.500 |

## Departures from the specification

The specification describes each stage load as a kit rppd resistor with a parallel PMOS current source that carries
most of the bias. Two loads depart from it, each for a reason shown by a design-time run of a variant that puts most
of the current in a PMOS source (schematic, `doc/interface.rst`).

- The input stage's loads R_O and R_Y have no PMOS source beside them. The run is made for R_O: a PMOS source
  carrying 71% of M1's current leaves it 30 mV above V_dsat at ss_cold (8 mV at tt) and triples the capacitance at
  OUT (38 to 120 fF), so the input stage's bandwidth falls from 4.47 to 0.89 GHz at ss_cold while its input noise
  density at 100 MHz rises 3% (`make input-pmos-load`, `doc/runs/input_pmos_load.txt`).
- The post-amplifier's PMOS sources carry 20 uA of each side's current (6% at ss_hot). With 78% in the sources its
  gain doubles to 4.06, but its bandwidth falls from 6.99 to 1.64 GHz, the receiver's from 3.93 to 1.45 GHz, and the
  noise density at 100 MHz rises from 22.8 to 24.4 pA/rtHz at ss_hot (`make postamp-pmos-load`,
  `doc/runs/postamp_pmos_load.txt`).
