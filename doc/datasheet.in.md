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

The interface figures are not recorded yet.

## Long records

The long records are not recorded yet.

## Area and power by block

The area and power of each block are not recorded yet.

## Departures from the specification

The departures from the specification's description are not recorded yet.
