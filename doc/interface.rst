Interface figures
=================

The receiver drives ``outp`` and ``outn`` from NMOS source followers (``obuf``), each sunk by about 0.3 mA and
loaded by 50 fF. A DC cancellation loop (``dcoc``) sinks the average photocurrent at ``iin``, and a replica sink at
the dummy's input keeps the two stages alike. Every block draws from the one ``vdd`` pin.

The figures below come from design-time runs made outside CI by ``make interface``, through ``signoff sim`` on the
configurations in ``design/``. Each run names its source. "Extracted core" means ``tia_core`` extracted from
``build/gds/tia_core.gds`` (capacitance only) with every other block on the schematic, and "schematic" means every
block on the schematic. The records in ``doc/runs`` hold every figure printed and say on their first line how they
were made.

Output level and swing
----------------------

The output common mode is taken at rest with no light. The swing is found with a zero-mean 100 MHz sine into the
photodiode whose amplitude grows linearly to 1 mA over 40 periods, with no DC light. It is the peak-to-peak
excursion of one output over the period in which that output's gain (its peak-to-peak over the input's) has fallen
1 dB below its gain in the first whole period. A zero-mean input stands for light whose average the loop has already
sunk. The signal reaches the post-amplifier on one input only, and its tail node follows that input, which adds a
common-mode part to both outputs. ``outn`` therefore moves about 30% more than ``outp``.

.. list-table:: Output level and swing, ``make output-swing`` (``doc/runs/output_swing.txt``), extracted core
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Swing of outp (mV pp)
     - Swing of outn (mV pp)
     - Input at 1 dB, outp (uA pp)
   * - tt
     - 0.400
     - 230
     - 322
     - 830
   * - ss_cold
     - 0.252
     - 211
     - 291
     - 666
   * - ss_hot
     - 0.276
     - 204
     - 283
     - 735
   * - ff_cold
     - 0.491
     - 277
     - 394
     - 740
   * - ff_hot
     - 0.558
     - 226
     - 305
     - 970

The single-ended swing is at least 204 mV peak-to-peak at every corner (ss_hot, ``outp``).

DC light range
--------------

The DC photocurrent is swept up from zero in 2 uA steps with the loop closed. The range is the highest current at
which the differential output offset is still within +-10 mV. The cancellation sink leaves saturation first, well
inside the range, and the loop then holds the offset with the sink in triode until the OTA output (``ctl``) reaches
the supply.

.. list-table:: DC light range, ``make light-range`` (``doc/runs/light_range.txt``), extracted core
   :header-rows: 1

   * - Corner
     - Range (uA)
     - Sink saturated up to (uA)
     - ctl below vdd at the limit (mV)
   * - tt
     - 610
     - 298
     - 1.2
   * - ss_cold
     - 378
     - 124
     - 0.04
   * - ss_hot
     - 350
     - 94
     - 4.6
   * - ff_cold
     - 801
     - 484
     - 0.35
   * - ff_hot
     - 825
     - 480
     - 16.9

Under DC light the sink in triode loads the input. The ``ac`` and ``noise`` benches repeated under DC light give the
figures below. At ss_hot and 340 uA the bandwidth falls below the specification's 3 GHz. The bandwidth row judges it
with no light, and the project row ``bw_light`` at 200 uA (see ``doc/failures/light_sink_triode.rst``). The photocurrent's own shot noise is not
modelled.

.. list-table:: Receiver under DC light, ``make light-range`` (``doc/runs/light_range.txt``), extracted core
   :header-rows: 1

   * - Corner
     - DC light (uA)
     - Transimpedance (dBOhm)
     - Bandwidth (GHz)
     - Noise (uA rms)
   * - ss_hot
     - 0
     - 57.39
     - 3.17
     - 1.32
   * - ss_hot
     - 200
     - 57.20
     - 3.08
     - 1.37
   * - ss_hot
     - 340
     - 56.84
     - 2.92
     - 1.44
   * - ss_cold
     - 0
     - 58.47
     - 3.56
     - 1.16
   * - ss_cold
     - 200
     - 58.34
     - 3.48
     - 1.19
   * - ss_cold
     - 340
     - 57.99
     - 3.29
     - 1.26

Supply rejection
----------------

The rejection is -20 log10 of v(outp, outn) over a small signal on ``vdd``, with no light and no mismatch drawn, at
tt. Main and dummy stages share every bias line, so a supply signal reaches both, and only their difference appears
at the output. The drawn core has more wiring capacitance on the dummy's nets than on the main stage's, which costs
17 to 27 dB above 2 GHz (see ``doc/failures/extracted_supply_rejection.rst``). The common-mode output follows the
supply at 0.51 times (-5.8 dB) at 100 MHz.

.. list-table:: Differential supply rejection at tt, ``make supply-rejection`` (``doc/runs/supply_rejection.txt``)
   :header-rows: 1

   * - Frequency
     - Extracted core (dB)
     - Schematic (dB)
   * - 10 MHz
     - 43.4
     - 46.8
   * - 100 MHz
     - 30.3
     - 32.4
   * - 1 GHz
     - 24.0
     - 29.8
   * - 2.5 GHz
     - 13.0
     - 29.6
   * - 5 GHz
     - 12.0
     - 38.6
   * - worst, 10 MHz to 5 GHz
     - 9.8 at 3.6 GHz
     - 29.5 at 1.9 GHz

Eye under overload
------------------

The eye bench's 5 Gb/s PRBS7 pattern is scaled to 500 uA and 1 mA peak-to-peak and starts at its mean, as at
100 uA. The eye centre is the level midway between the lowest one and the highest zero at the best sampling delay.
At 1 mA the pattern's mean of 490 uA lies beyond the loop's range at ss_cold (378 uA), and the centre moves to
24 mV. The eye stays open at both levels and both corners, 2.0 dB (tt) and 3.7 dB (ss_cold) below ten times the
100 uA eye at 1 mA.

.. list-table:: Eye under overload, ``make overload-eye`` (``doc/runs/overload_eye.txt``), extracted core
   :header-rows: 1

   * - Corner
     - Input (uA pp)
     - Eye (mV)
     - Eye centre (mV)
   * - tt
     - 100
     - 70.4
     - 0.9
   * - tt
     - 500
     - 338
     - 7.7
   * - tt
     - 1000
     - 562
     - 3.9
   * - ss_cold
     - 100
     - 80.8
     - 1.1
   * - ss_cold
     - 500
     - 374
     - 11.1
   * - ss_cold
     - 1000
     - 531
     - 24.0

Power by block
--------------

Each block's supply pin is fed through its own ammeter, and the current is the mean over the last 2 ns of a 10 ns
transient with no light at tt. The cancellation sinks take their current from the input stage, so it is counted
there. The reference is the bench's 100 uA source from ``vdd``, which the power row counts too.

.. list-table:: Supply current and power at tt, 1.2 V, ``make block-power`` (``doc/runs/block_power.txt``), extracted core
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
     - 714
     - 0.857
   * - ``obuf``
     - 575
     - 0.689
   * - ``dcoc``
     - 23
     - 0.028
   * - reference
     - 100
     - 0.120
   * - total
     - 2917
     - 3.500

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
transimpedance rises by 8.8 dB, but the product of transimpedance and bandwidth falls by 45%. The noise density at
100 MHz is 3% higher, and the integrated noise is lower only because the band is narrower.

.. list-table:: Input stage load at ss_cold, ``make input-pmos-load`` (``doc/runs/input_pmos_load.txt``), schematic
   :header-rows: 1

   * - Figure
     - As built
     - PMOS source beside R_O
   * - Share of I(M1) in the PMOS source
     - none
     - 71%
   * - Drop across R_O
     - 177 mV
     - 188 mV
   * - PMOS source V_DS - V_dsat
     - none
     - 30 mV (8 mV at tt)
   * - Capacitance at OUT, 1 GHz
     - 38 fF
     - 120 fF
   * - Transimpedance at 100 MHz
     - 58.5 dBOhm
     - 67.3 dBOhm
   * - Bandwidth
     - 4.47 GHz
     - 0.89 GHz
   * - Input noise density at 100 MHz
     - 20.0 pA/rtHz
     - 20.6 pA/rtHz
   * - Integrated noise, 10 MHz to 5 GHz
     - 1.18 uA rms
     - 0.67 uA rms

In the post-amplifier the PMOS sources (``xmp1``, ``xmp2``, 14 times ``xmpd``) carry 78% of each side's current and
the loads rise to 3.7 kOhm. The gain doubles, but the drains of the wide sources and the larger loads put the
post-amplifier's pole at 1.6 GHz, so its gain-bandwidth product falls from 14.2 to 6.6 GHz and the receiver misses
the 3 GHz row at ss_hot and tt.

.. list-table:: Post-amplifier load at ss_hot, ``make postamp-pmos-load`` (``doc/runs/postamp_pmos_load.txt``), schematic
   :header-rows: 1

   * - Figure
     - As built
     - PMOS sources carrying most of the current
   * - Share of each side's current in the PMOS source
     - 6%
     - 78%
   * - PMOS source V_DS - V_dsat
     - 86 mV
     - 99 mV
   * - Capacitance at the output, 1 GHz
     - 34 fF
     - 88 fF
   * - Post-amplifier gain
     - 2.03
     - 4.06
   * - Post-amplifier bandwidth
     - 6.99 GHz
     - 1.64 GHz
   * - Receiver transimpedance at 100 MHz
     - 57.5 dBOhm
     - 63.4 dBOhm
   * - Receiver bandwidth
     - 3.93 GHz
     - 1.45 GHz
   * - Input noise density at 100 MHz
     - 22.8 pA/rtHz
     - 24.4 pA/rtHz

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
     - ``design/interface.toml``
     - extracted core
   * - ``output-swing``
     - ``doc/runs/output_swing.txt``
     - ``design/interface.toml``
     - extracted core
   * - ``supply-rejection``
     - ``doc/runs/supply_rejection.txt``
     - ``design/interface.toml``
     - extracted core and schematic
   * - ``overload-eye``
     - ``doc/runs/overload_eye.txt``
     - ``design/interface.toml``
     - extracted core
   * - ``block-power``
     - ``doc/runs/block_power.txt``
     - ``design/interface.toml``
     - extracted core
   * - ``input-pmos-load``
     - ``doc/runs/input_pmos_load.txt``
     - ``design/schematic.toml``, ``design/input_pmos_load.toml``
     - schematic
   * - ``postamp-pmos-load``
     - ``doc/runs/postamp_pmos_load.txt``
     - ``design/schematic.toml``, ``design/postamp_pmos_load.toml``
     - schematic
