Design review
=============

The plan of the receiver was reviewed before design by reading it against the specification and working concrete
cases through it. Later readings added the rows from 11 on. Rows 14, 15, 16, 17 and 18 are findings 12, 13, 16, 14 and 15 of
the review of the drawn core and the model, and rows 19 and 20 come from the interface runs on the extracted core. Each finding below has
the test or run that now covers it; "CI" means a row of ``signoff/hairo.toml`` or ``signoff/hairo_op.toml`` that
``signoff run`` judges at every corner, and ``make design`` or ``make crossings`` means a design-time run whose
output is kept in ``doc/runs``. The figures of rows 1 to 13 are from the schematic, before the input stage was
drawn; those of rows 14 to 20 are from the extracted core, or from the model where the row says so, unless the row
says schematic. Each comes from the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The booster loop of the input stage (poles at IN, X and Y) oscillates near 3 GHz when X and Y sit on large
       loads under a booster gain of 20 or more.
     - High
     - X on 2.5 kOhm, Y on 670 Ohm, booster loop gain of 4.5 dB at tt and 7.7 dB at ff_cold at high frequency
       (``doc/runs/tia_loopgain.txt``).
     - CI rows ``step_out_overshoot``, ``step_out_ringing``, ``step_in_ringing`` and ``peaking`` at every corner;
       loop gain at tt and ff_cold with a probe at the gate of M1 (``make design``, ``doc/runs/tia_loopgain.txt``:
       phase margin 101 and 76 degrees).
   * - 2
     - A PMOS source beside R_O doubles R_O for the same drop and adds noise and offset, and C(OUT) of 30 fF is out of
       reach.
     - High
     - R_O carries the current of M1 alone. M1 is 20 um wide, and the post-amplifier input pair 11 um.
     - CI rows ``bw`` (worst at ss_hot) and ``zt`` (worst at ff_hot); ``offset`` prints each sample's sink current.
   * - 3
     - M1 sized for ss_cold headroom was left out of the bandwidth budget.
     - Medium
     - M1 at 20 um and 0.13 um carries 381 uA at tt (``op`` bench in ``signoff run``), with Vgs1 of 0.69 V at
       ss_cold (``doc/runs/tia_op.txt``).
     - gm/Id sweep of M1 at ss_cold with V_SB of 0.3 V (``doc/runs/tia_m1_gmid.txt``); CI row ``bw``.
   * - 4
     - The input sink M4 leaves saturation at the slow corners.
     - High
     - 0.12 V on its degeneration and 60 um of width.
     - CI row ``m4_saturated`` (35 mV at ss_cold); C(IN) and V_DS of every stage device at every corner and crossing
       (``doc/runs/tia_op.txt``).
   * - 5
     - No bench could open the cancellation loop.
     - High
     - ``dcoc`` has separate ports ``ctl`` and ``sg``, ``hairo_fe`` brings both out and ``hairo_rx`` joins them.
     - CI rows ``loop_pm`` and ``loop_flow`` (Tian probe between ``ctl`` and ``sg``) at 0 and 200 uA. A copy of
       the receiver with the sense inputs swapped runs away (``doc/runs/loop_sign.txt``: the OTA output sits at the
       supply and the sink carries 573 uA), and the unit tests check that a positive-feedback loop gives no margin.
   * - 6
     - A VB2 replica with two current sources in series moves V(IN) by 70 mV for a 3% mirror error.
     - Medium
     - VB2 comes from one rppd fed by one mirror device that copies a finger of M3 at the same drain voltage.
     - V(IN), I(M2) and I(M3) with the replica current at 0.95 and 1.05 times (``doc/runs/tia_replica.txt``).
   * - 7
     - The cancellation loop's filter pole falls at ss_cold while its crossover rises.
     - Medium
     - 110 kOhm and 130 fF (7.0 MHz at tt, 4.7 MHz at ss_cold and ff_cold in the ``loop`` bench), at least 6.7
       times the crossover at every corner (see ``doc/failures/dcoc_filter_ratio.rst``).
     - CI row ``loop_filter`` (filter pole over crossover, at least 5) with ``loop_pm`` and ``loop_flow`` at every
       corner, at 0 and 200 uA.
   * - 8
     - The corners missed the least damped case, and the crossings had no supply or temperature.
     - Medium
     - ff_cold is fast MOS with slow passives at 1.32 V and -20 C. The four crossings are pinned in
       ``design/corners``.
     - CI corners; ``make crossings`` (``doc/runs/crossings.txt``).
   * - 9
     - The sinks' standing current was too small for the input-referred offset.
     - High
     - Both sinks stand at 70 uA, not 30 uA (see ``doc/failures/sink_standing_current.rst``).
     - CI row ``offset`` with 40 samples, printing each sample's sink current (11 to 127 uA); ``loop_pm`` at 200 uA.
   * - 10
     - The eye set had no CPU budget.
     - Low
     - The eye bench saves two nodes with a 2 ps step.
     - One eye run takes 8 s of CPU at tt (``signoff sim signoff/hairo.toml eye --corner tt --samples 0``, timed);
       the whole ``signoff run`` time is in the README.
   * - 11
     - A VB2 referred to ground fights the booster over supply and process and pushes I(M3) to 550 uA.
     - High
     - See case 12: the booster is AC-coupled, so its DC current is a mirror current.
     - CI row ``booster_current`` (at most 250 uA; 212 uA at ff_hot in ``signoff run signoff/hairo_op.toml``
       with the ten-finger M3 of the drawn core); ``doc/runs/tia_op.txt``.
   * - 12
     - The level shifter M2 has no V_DS at 1.32 V: X = Vgs3 is referred to ground and V(IN) to the supply.
     - High
     - M3's gate is coupled from X through 150 fF and biased through 1 MOhm from a diode of M3, so I(M3) is set by
       its mirror. X sits on R_X alone and follows the supply, so V_DS of M2 is about Vgs1 - 0.24 V at any supply.
     - CI row ``m2_saturated`` (157 mV at ff_hot, at least 50 mV); ``doc/runs/tia_op.txt`` at every corner and
       crossing.
   * - 13
     - The post-amplifier cannot reach 8 GHz with a PMOS carrying most of its current.
     - High
     - Each PMOS carries a 20 uA mirror current, a small share of its side, so the rppd sets gain (2.1 at tt,
       ``ac`` bench in ``signoff run``) and level. The cross resistor that was suggested would only lower the gain.
     - CI row ``postamp_bw`` (7.0 GHz at ss_hot, at least 6 GHz); ``bw`` at ss_hot.
   * - 14
     - A circuit fault planted in the input stage's schematic goes uncaught once the core is drawn, because the
       receiver then simulates the extraction of the unchanged layout.
     - Medium
     - The circuit fault is planted in the post-amplifier, which stays schematic: load ``xr1`` drawn 0.6 um long
       where 6 um is meant (``tests/faults/postamp_load_slip.patch``).
     - ``signoff run`` faults, every one with the core extracted: this fault is caught by row ``postamp_bw``
       (5.14 GHz at ss_hot, at least 6 GHz; 5.40 GHz on the schematic), which ss_cold and ff_cold also miss; the
       model's fault of row 17 by ``model_bandwidth``; the layout fault (``tests/faults/m2_gate_on_booster_bias.patch``,
       the GDS remade) by LVS in ``signoff run signoff/tia_core.toml``.
   * - 15
     - The ``op`` bench probes devices inside the input stage, which its extraction renumbers, so the five headroom
       rows would void their runs once the core is drawn.
     - Medium
     - A capacitance-only extraction leaves DC unchanged, so the ``op`` bench and its rows are judged in
       ``signoff/hairo_op.toml``, which keeps every block on the schematic.
     - Rows ``m2_saturated``, ``m4_saturated``, ``booster_current``, ``postamp_tail_saturated`` and
       ``buffer_sink_saturated`` at every corner (``signoff run signoff/hairo_op.toml``).
   * - 16
     - Booster stability was held only by the project's own rows, and a start-up row bounded by the run's own final
       value passes a receiver stuck in a wrong state.
     - Medium
     - The lock now holds the step rows ``step_out_overshoot``, ``step_out_ringing`` and ``step_in_ringing``, which
       ``signoff/hairo.toml`` no longer repeats. The power-up rows bound the differential output against zero and
       the OTA output against the rails.
     - Locked rows ``step_out_overshoot`` (8.93% at ff_cold, at most 15%), ``step_out_ringing`` (0.48%, at most 3%)
       and ``step_in_ringing`` (6.79%, at most 10%) at every corner. CI rows ``powerup_settled`` (1.03 mV at ss_hot and 200 uA, at most 10 mV) and ``powerup_ctl_rail`` (288 mV at
       ss_hot and 200 uA, at least 100 mV) at every corner, at 0 and 200 uA. With the post-amplifier fault of row 14
       the loop ends pinned at ground and the two figures are 155.6 mV and 10.6 mV at tt (``signoff sim signoff/hairo.toml
       powerup --corner tt`` on a patched copy, extracted core).
   * - 17
     - The model's bandwidth row cannot catch a circuit fault: the model is refitted from the same faulty blocks and
       compared with the same faulty transistors, and a fit that crashes is an error, not a catch.
     - High
     - Project rows ``model_zt`` and ``model_bandwidth`` on the model's own figures at the specification's limits,
       and a circuit fault in a block that stays schematic aimed at one of them: the buffer's bias leg ``xmp3``
       drawn 1.6 um wide where 16 um is meant (``tests/faults/buffer_bias_leg_width.patch``).
     - ``signoff run`` faults: caught by ``model_bandwidth`` at every corner (model 1.71 to 2.64 GHz, at least
       3 GHz), while the model stays within 3% of the transistors (``signoff sim`` of the ``model`` bench on a
       patched copy, model).
   * - 18
     - The datasheet would call extracted figures "schematic", because ``spec/values.csv`` says schematic whenever
       any block of a bench has no layout, which is always true of the receiver.
     - Medium
     - ``doc/datasheet.py`` takes each figure's source from its configuration: a bench whose ``tia_core`` has a
       layout gives "extracted core", the ``model`` bench gives "model".
     - ``tests/test_datasheet.py`` (a csv that says schematic for such a bench gives "extracted core"); the row
       table of ``doc/datasheet.md``.
   * - 19
     - The bandwidth rows run with no light, but the cancellation sink leaves saturation under DC light (above
       94 uA at ss_hot) and loads IN, so the bandwidth at ss_hot falls to 3.08 GHz at 200 uA and 2.92 GHz at
       340 uA.
     - Medium
     - No circuit change: a wider sink or a smaller degeneration adds capacitance or noise at IN in the dark. The
       project row ``bw_light`` holds the bandwidth at 200 uA, the top of the range of the loop rows, and the
       datasheet gives the bandwidth under light.
     - CI row ``bw_light`` (3.08 GHz at ss_hot, at least 3 GHz) at every corner; ``make light-range``
       (``doc/runs/light_range.txt``).
   * - 20
     - The drawn core gives the dummy's nets more wiring capacitance than the main stage's (INR to OUTR 9.6 fF
       against 3.9 fF), so a supply signal no longer reaches both sides alike and the differential supply
       rejection at tt falls to 9.8 dB at 3.6 GHz (29.5 dB worst on the schematic).
     - Low
     - No fix: the main stage's nets keep the shortest tracks for the bandwidth, and the specification bounds no
       supply rejection. The figure is stated in the datasheet.
     - ``make supply-rejection`` (``doc/runs/supply_rejection.txt``, extracted core and schematic).
