Interface figures
=================

The receiver drives ``outp`` and ``outn`` from NMOS source followers (``obuf``), each sunk by about 0.3 mA and
loaded by 50 fF. A DC cancellation loop (``dcoc``) sinks the average photocurrent at ``iin``, and a replica sink at
the dummy's input keeps the two stages alike. Every block draws from the one ``vdd`` pin.

The figures below come from design-time runs made outside CI by ``make interface``, through ``signoff sim`` on the
configurations in ``design/``. Each run names its source. "Extracted receiver" means every block extracted from
its GDS in ``build/gds`` (capacitance only), with the floorplan's wire loads between the blocks, and "schematic"
means every block on the schematic. The records in ``doc/runs`` hold every figure printed and say on their first line how they
were made. The power by block and the wake under 1 mA of light were run with the power-down devices drawn in; the
other records were made on the drawn receiver before them, which differs from it by the devices that are off while
``pd`` is low and by its 2.2 pF Miller capacitor, 3.3 pF before: between the two the transimpedance, bandwidth,
noise and eye rows moved by at most 1%, and the loop's low cut-off rose from 0.48 to 0.63 MHz at its worst
(``signoff run signoff/hairo.toml``).

Output level and swing
----------------------

The output common mode is taken at rest with no light. The swing is found with a zero-mean 100 MHz sine into the
photodiode whose amplitude grows linearly to 1 mA over 40 periods, with no DC light. It is the peak-to-peak
excursion of one output over the period in which that output's gain (its peak-to-peak over the input's) has fallen
1 dB below its gain in the first whole period. A zero-mean input stands for light whose average the loop has already
sunk. The signal reaches the post-amplifier on one input only, and its tail node follows that input, which adds a
common-mode part to both outputs. ``outn`` therefore moves 50 to 75% more than ``outp``.

.. list-table:: Output level and swing, ``make output-swing`` (``doc/runs/output_swing.txt``), extracted receiver
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Swing of outp (mV pp)
     - Swing of outn (mV pp)
     - Input at 1 dB, outp (uA pp)
   * - tt
     - 0.434
     - 179
     - 284
     - 999
   * - ss_cold
     - 0.284
     - 169
     - 293
     - 845
   * - ss_hot
     - 0.312
     - 161
     - 278
     - 889
   * - ff_cold
     - 0.525
     - 224
     - 365
     - 977
   * - ff_hot
     - 0.596
     - 176
     - 267
     - 1140

The single-ended swing is at least 161 mV peak-to-peak at every corner (ss_hot, ``outp``).

Limiting amplifier output
-------------------------

In ``hairo_lrx`` the limiting amplifier drives ``dp`` and ``dn`` from an NMOS pair on 0.6 mA with 380 Ohm loads,
50 fF a side. The swing is v(dp, dn) of the ones less that of the zeros at the eye's sampling delay (medians), and
the common mode is (v(dp) + v(dn)) / 2 averaged over the pattern, both from the ``lrx_eye`` bench at 100 uA pp,
where the amplifier limits. With ``pd`` high both outputs sit at ``vdd``.

.. list-table:: Limiting amplifier output, ``lrx_eye`` of ``signoff run signoff/hairo_lrx.toml`` at 100 uA pp, front end extracted, amplifier schematic
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Swing (mV pp differential)
     - Best sampling delay after the bit starts (ps)
   * - tt
     - 1.064
     - 583
     - 444
   * - ss_cold
     - 0.938
     - 615
     - 470
   * - ss_hot
     - 0.939
     - 624
     - 506
   * - ff_cold
     - 1.162
     - 703
     - 472
   * - ff_hot
     - 1.182
     - 574
     - 402

DC light range
--------------

The DC photocurrent is swept up from zero in 2 uA steps with the loop closed. The range is the highest current at
which the differential output offset is still within +-10 mV. The cancellation sink leaves saturation first, well
inside the range, and the loop then holds the offset with the sink in triode until the OTA output (``ctl``) reaches
the supply. The sweep is a DC run, which the capacitance-only extraction leaves unchanged, so it runs on the
schematic (``design/schematic.toml``).

.. list-table:: DC light range, ``make light-range`` (``doc/runs/light_range.txt``), schematic
   :header-rows: 1

   * - Corner
     - Range (uA)
     - Sink saturated up to (uA)
     - ctl below vdd at the limit (mV)
   * - tt
     - 608
     - 296
     - 1.1
   * - ss_cold
     - 379
     - 122
     - 0.04
   * - ss_hot
     - 349
     - 94
     - 4.6
   * - ff_cold
     - 798
     - 482
     - 0.34
   * - ff_hot
     - 820
     - 476
     - 16.6

Under DC light the sink in triode loads the input. The ``ac`` and ``noise`` benches repeated under DC light give the
figures below. At ss_hot and 340 uA the bandwidth falls below the specification's 3 GHz (2.99 GHz). The bandwidth row judges it
with no light, and the project row ``bw_light`` at 200 uA (see ``doc/failures/light_sink_triode.rst``). The photocurrent's own shot noise is not
modelled.

.. list-table:: Receiver under DC light, ``make light-range`` (``doc/runs/light_range.txt``), extracted receiver
   :header-rows: 1

   * - Corner
     - DC light (uA)
     - Transimpedance (dBOhm)
     - Bandwidth (GHz)
     - Noise (uA rms)
   * - ss_hot
     - 0
     - 54.61
     - 3.23
     - 1.45
   * - ss_hot
     - 200
     - 54.42
     - 3.14
     - 1.50
   * - ss_hot
     - 340
     - 54.07
     - 2.99
     - 1.57
   * - ss_cold
     - 0
     - 55.43
     - 3.66
     - 1.28
   * - ss_cold
     - 200
     - 55.31
     - 3.58
     - 1.31
   * - ss_cold
     - 340
     - 54.97
     - 3.39
     - 1.38

Supply rejection
----------------

The rejection is -20 log10 of v(outp, outn) over a small signal on ``vdd``, with no light and no mismatch drawn, at
tt. Main and dummy stages share every bias line, so a supply signal reaches both, and only their difference appears
at the output. The core is drawn as its own mirror image, so the dummy's nets carry the wiring of the main stage's
(see ``doc/failures/extracted_supply_rejection.rst``), and the drawn receiver stays within 2.4 dB of the schematic
at its worst. The common-mode output follows the supply at 0.47 times (-6.6 dB) at 100 MHz. The project row
``supply_rejection`` judges the worst figure at every corner without mismatch (21.8 dB at ff_cold, at least 20 dB,
``signoff run signoff/hairo.toml``, extracted receiver), and the datasheet plots the curve at the five corners.
Mismatch between the main and dummy stages lowers the rejection, and some samples at ff_cold fall below 20 dB.

.. list-table:: Differential supply rejection at tt, ``make supply-rejection`` (``doc/runs/supply_rejection.txt``)
   :header-rows: 1

   * - Frequency
     - Extracted receiver (dB)
     - Schematic (dB)
   * - 10 MHz
     - 42.1
     - 45.7
   * - 100 MHz
     - 29.8
     - 32.0
   * - 1 GHz
     - 38.1
     - 37.3
   * - 2.5 GHz
     - 31.6
     - 37.4
   * - 5 GHz
     - 38.7
     - 41.1
   * - worst, 10 MHz to 5 GHz
     - 29.7 at 84 MHz
     - 32.0 at 106 MHz

Eye under overload
------------------

The eye bench's 5 Gb/s PRBS7 pattern is scaled to 500 uA and 1 mA peak-to-peak and starts at its mean, as at
100 uA. The eye centre is the level midway between the lowest one and the highest zero at the best sampling delay.
At 1 mA the pattern's mean of 490 uA lies beyond the loop's range at ss_cold (379 uA), and the centre moves to
24 mV. The eye stays open at both levels and both corners, 1.4 dB (tt) and 2.9 dB (ss_cold) below ten times the
100 uA eye at 1 mA.

.. list-table:: Eye under overload, ``make overload-eye`` (``doc/runs/overload_eye.txt``), extracted receiver
   :header-rows: 1

   * - Corner
     - Input (uA pp)
     - Eye (mV)
     - Eye centre (mV)
   * - tt
     - 100
     - 49.7
     - 0.7
   * - tt
     - 500
     - 244
     - 5.6
   * - tt
     - 1000
     - 424
     - 2.1
   * - ss_cold
     - 100
     - 56.3
     - 0.9
   * - ss_cold
     - 500
     - 272
     - 8.5
   * - ss_cold
     - 1000
     - 404
     - 24.4

Power by block
--------------

Each block's supply pin is fed through its own ammeter, and the current is the mean over the last 2 ns of a 10 ns
transient with no light at tt. The cancellation sinks take their current from the input stage, so it is counted
there. The reference is the bench's 100 uA source from ``vdd``, which the power row counts too.

.. list-table:: Supply current and power at tt, 1.2 V, ``make block-power`` (``doc/runs/block_power.txt``), extracted receiver
   :header-rows: 1

   * - Block
     - Current (uA)
     - Power (mW)
   * - ``bias``
     - 81
     - 0.097
   * - ``tia_core``
     - 1424
     - 1.709
   * - ``postamp``
     - 807
     - 0.968
   * - ``obuf``
     - 583
     - 0.700
   * - ``dcoc``
     - 23
     - 0.028
   * - reference
     - 100
     - 0.120
   * - total
     - 3018
     - 3.621

Wake under light beyond the range
---------------------------------

With ``pd`` high the input clamps carry up to 1 mA of light with every node within the rails. After the falling edge
under 1 mA, which lies beyond the cancellation loop's range, the clamps release once the sinks' bias is up, and M4,
which carries only its bias, cannot take the light. A PMOS detector at each stage's input, its gate on the
mirror's ``pg``, conducts as the input nears ``vdd`` and holds the clamp's gate up, so the clamp takes what M4 and
the loop's sink do not: the input stays under ``vdd`` at every corner, by 56 mV at the least (ss_cold, schematic),
and the output cannot settle while the light stays beyond the range. Once the light returns to 200 uA the receiver
recovers.

.. list-table:: Wake under 1 mA, light back to 200 uA from 3.4 us, ``make light-wake`` (``doc/runs/light_wake.txt``), schematic
   :header-rows: 1

   * - Corner
     - Highest v(iin) after the edge (V)
     - Time above vdd (us)
     - Recovery from 3.4 us (us)
   * - tt
     - 1.11
     - 0
     - 1.49
   * - ss_cold
     - 1.02
     - 0
     - 1.47
   * - ss_hot
     - 0.97
     - 0
     - 2.26
   * - ff_cold
     - 1.26
     - 0
     - 1.41
   * - ff_hot
     - 1.18
     - 0
     - 1.69

Loads without a PMOS source
---------------------------

The specification describes each stage load as an rppd with a PMOS source beside it that carries most of the bias.
The input stage's output OUT sits on R_O alone, and the post-amplifier's PMOS sources carry only 20 uA of each side's
current. Each choice is compared below with a variant that puts most of the current in a PMOS source beside the
resistor, made from the cell by a sed script in ``design/`` and simulated on the schematic. Each variant keeps its
output at about the level of the circuit as built, so the next stage sees the same operating point.

In the input stage the PMOS source (``xpo``, 32 fingers of 4 um mirrored from ``xp1``, 0.5 um long) carries 71% of
the current of M1, and R_O rises to 1.7 kOhm. With the drop kept near 0.19 V the source has only 8 mV above V_dsat
at tt and 30 mV at ss_cold. Its drain triples the capacitance at OUT, so the bandwidth falls to a fifth. The
transimpedance rises by 8.7 dB, but the product of transimpedance and bandwidth falls by 48%. The noise density at
100 MHz is 2% lower, and the integrated noise is lower mainly because the band is narrower.

.. list-table:: Input stage load at ss_cold, ``make input-pmos-load`` (``doc/runs/input_pmos_load.txt``), schematic
   :header-rows: 1

   * - Figure
     - As built
     - PMOS source beside R_O
   * - Share of I(M1) in the PMOS source
     - none
     - 71%
   * - Drop across R_O
     - 176 mV
     - 187 mV
   * - PMOS source V_DS - V_dsat
     - none
     - 29 mV (8 mV at tt)
   * - Capacitance at OUT, 1 GHz
     - 39 fF
     - 121 fF
   * - Transimpedance at 100 MHz
     - 55.5 dBOhm
     - 64.3 dBOhm
   * - Bandwidth
     - 4.86 GHz
     - 0.93 GHz
   * - Input noise density at 100 MHz
     - 21.4 pA/rtHz
     - 20.9 pA/rtHz
   * - Integrated noise, 10 MHz to 5 GHz
     - 1.36 uA rms
     - 0.71 uA rms

In the post-amplifier the PMOS sources (``xmp1``, ``xmp2``, 14 times ``xmpd``) carry 76% of each side's current and
the loads rise to 3.7 kOhm; the variant's output sits 90 mV lower than the circuit as built at ss_hot. The gain
rises 2.4 times, but the drains of the wide sources and the larger loads put the post-amplifier's pole at 1.5 GHz,
so its gain-bandwidth product falls from 12.6 to 5.2 GHz and the receiver misses the 3 GHz row at ss_hot and tt.

.. list-table:: Post-amplifier load at ss_hot, ``make postamp-pmos-load`` (``doc/runs/postamp_pmos_load.txt``), schematic
   :header-rows: 1

   * - Figure
     - As built
     - PMOS sources carrying most of the current
   * - Share of each side's current in the PMOS source
     - 5%
     - 76%
   * - PMOS source V_DS - V_dsat
     - 79 mV
     - 167 mV
   * - Capacitance at the output, 1 GHz
     - 37 fF
     - 94 fF
   * - Post-amplifier gain
     - 1.45
     - 3.45
   * - Post-amplifier bandwidth
     - 8.69 GHz
     - 1.51 GHz
   * - Receiver transimpedance at 100 MHz
     - 54.7 dBOhm
     - 62.0 dBOhm
   * - Receiver bandwidth
     - 4.26 GHz
     - 1.37 GHz
   * - Input noise density at 100 MHz
     - 24.7 pA/rtHz
     - 27.0 pA/rtHz

Records
-------

``make interface`` remakes every record below. It is never part of ``make check``. Each target validates the four
configurations, builds the GDS and the variant cells, and runs its benches at two simulations at a time.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Configuration
     - Source
   * - ``light-range``
     - ``doc/runs/light_range.txt``
     - ``design/schematic.toml``, ``design/interface.toml``
     - schematic (sweep), extracted receiver (ac and noise under light)
   * - ``output-swing``
     - ``doc/runs/output_swing.txt``
     - ``design/interface.toml``
     - extracted receiver
   * - ``supply-rejection``
     - ``doc/runs/supply_rejection.txt``
     - ``signoff/hairo.toml``
     - extracted receiver and schematic
   * - ``overload-eye``
     - ``doc/runs/overload_eye.txt``
     - ``design/interface.toml``
     - extracted receiver
   * - ``block-power``
     - ``doc/runs/block_power.txt``
     - ``design/interface.toml``
     - extracted receiver
   * - ``input-pmos-load``
     - ``doc/runs/input_pmos_load.txt``
     - ``design/schematic.toml``, ``design/input_pmos_load.toml``
     - schematic
   * - ``postamp-pmos-load``
     - ``doc/runs/postamp_pmos_load.txt``
     - ``design/schematic.toml``, ``design/postamp_pmos_load.toml``
     - schematic
