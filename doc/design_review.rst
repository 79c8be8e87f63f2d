Design review
=============

The plan of the receiver was reviewed before design by reading it against the specification and working concrete
cases through it. Later readings added the rows from 11 on. Rows 14, 15, 16, 17 and 18 are findings 12, 13, 16, 14 and 15 of
the review of the drawn core and the model, rows 19 and 20 come from the interface runs on the extracted core, and
rows 21 to 25 are findings 17 to 21 of the review of the whole receiver drawn, rows 26 to 29 findings 22 to
25 of its review of the power-down mode, and rows 30 to 32 findings 26, 27 and 29 of the review of the limiting
receiver, as far as they concern the limiting amplifier; "CI" there means a row of ``signoff/hairo_lrx.toml``. Each finding below has
the test or run that now covers it; "CI" means a row of ``signoff/hairo.toml`` or ``signoff/hairo_op.toml`` that
``signoff run`` judges at every corner, and ``make design`` or ``make crossings`` means a design-time run whose
output is kept in ``doc/runs``. The figures of rows 1 to 13 are from the schematic, before the input stage was
drawn; those of rows 14 to 20 were first found on the extracted core and those of rows 21 to 25 on the drawn
receiver. Where a row gives a figure of today's receiver, it comes from the drawn receiver (every block extracted),
or from the model or the schematic where the row says so. Each comes from the run named beside it.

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
     - The circuit fault was first planted in the post-amplifier while it stayed schematic. With every block drawn
       it patches the cell and its layout script alike, and ``build`` remakes the GDS (row 22): load ``xr1`` drawn
       0.51 um long where 5.1 um is meant (``tests/faults/postamp_load_slip.patch``).
     - ``signoff run`` faults, every block extracted: this fault is caught by row ``postamp_bw`` at every corner
       (4.35 to 5.24 GHz, at least 6 GHz); the model's fault of row 17 by ``model_bandwidth``; the layout fault
       (``tests/faults/m2_gate_on_booster_bias.patch``, the GDS remade) by LVS in ``signoff run
       signoff/tia_core.toml``.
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
     - Locked rows ``step_out_overshoot`` (13.1% at ff_cold, at most 15%), ``step_out_ringing`` (0.83%, at most 3%)
       and ``step_in_ringing`` (8.17%, at most 10%) at every corner. CI rows ``powerup_settled`` (0.84 mV at ss_hot
       and 200 uA, at most 10 mV) and ``powerup_ctl_rail`` (271 mV at ss_hot and 200 uA, at least 100 mV) at every
       corner, at 0 and 200 uA. With the post-amplifier fault of row 14, when the core alone was drawn, the loop
       ended pinned at ground and the two figures were 155.6 mV and 10.6 mV at tt (``signoff sim signoff/hairo.toml
       powerup --corner tt`` on a patched copy, extracted core).
   * - 17
     - The model's bandwidth row cannot catch a circuit fault: the model is refitted from the same faulty blocks and
       compared with the same faulty transistors, and a fit that crashes is an error, not a catch.
     - High
     - Project rows ``model_zt`` and ``model_bandwidth`` on the model's own figures at the specification's limits,
       and a circuit fault aimed at one of them: the buffer's bias leg ``xmp3`` drawn 1.6 um wide where 16 um is
       meant (``tests/faults/buffer_bias_leg_width.patch``), patched into ``cells/bias.sp`` and ``layout/bias.py``
       alike with the GDS remade (row 22).
     - ``signoff run`` faults: caught by ``model_bandwidth`` at every corner (model 1.64 to 2.74 GHz, at least
       3 GHz, every block extracted). When the bias was still schematic the model stayed within 3% of the
       transistors under this fault (``signoff sim`` of the ``model`` bench on a patched copy, model).
   * - 18
     - The datasheet would call extracted figures "schematic", because ``spec/values.csv`` says schematic whenever
       any block of a bench has no layout, which is always true of the receiver.
     - Medium
     - ``doc/datasheet.py`` takes each figure's source from its configuration: a bench whose blocks all have a
       layout gives "extracted receiver", one with only ``tia_core`` drawn "extracted core", the ``model`` bench
       "model".
     - ``tests/test_datasheet.py`` (a csv that says schematic for such a bench gives "extracted receiver", or
       "extracted core" when only the core is drawn); the row table of ``doc/datasheet.md``.
   * - 19
     - The bandwidth rows run with no light, but the cancellation sink leaves saturation under DC light (above
       94 uA at ss_hot) and loads IN, so the bandwidth at ss_hot falls to 3.08 GHz at 200 uA and 2.92 GHz at
       340 uA.
     - Medium
     - No circuit change: a wider sink or a smaller degeneration adds capacitance or noise at IN in the dark. The
       project row ``bw_light`` holds the bandwidth at 200 uA, the top of the range of the loop rows, and the
       datasheet gives the bandwidth under light.
     - CI row ``bw_light`` (3.12 GHz at ss_hot, at least 3 GHz, every block drawn) at every corner; ``make light-range``
       (``doc/runs/light_range.txt``).
   * - 20
     - The drawn core gave the dummy's nets more wiring capacitance than the main stage's (INR to OUTR 9.6 fF
       against 3.9 fF), so a supply signal no longer reached both sides alike and the differential supply
       rejection at tt fell to 9.8 dB at 3.6 GHz (29.5 dB worst on the schematic).
     - Low
     - Fixed by the mirrored core of row 23: the dummy is drawn as the main stage's mirror image, interleaved with
       it, so each of its nets carries its counterpart's wiring. The rejection became a row (row 24).
     - CI row ``supply_rejection`` at every corner (22.8 dB at ff_cold, at least 20 dB); ``make supply-rejection``
       (``doc/runs/supply_rejection.txt``, drawn receiver and schematic).
   * - 21
     - Two benches of locked rows probed inside ``dcoc``: ``benches/offset.sp`` read the sink and replica currents
       from the devices' own figures and ``benches/loop.sp`` read ``senp_lp`` inside it. Once ``dcoc`` is extracted
       its devices are renamed, so those runs would be void and ``offset`` and the loop rows would fail.
     - Medium
     - Both benches write out the chain of ``hairo_fe``. The offset bench reads each sink's current through an
       ammeter in series with its drain, outside the block; the loop bench reads ``senp_lp``, whose name the
       extracted ``dcoc`` keeps from the schematic through the LVS match (the drawing holds no label on it).
     - Locked row ``offset`` over the 40 samples (-4.28 to 4.60 mV, within +-10 mV) and the loop rows at every
       corner at 0 and 200 uA (phase margin 84.6 degrees at ff_cold and 200 uA, at least 60), ``dcoc`` drawn.
   * - 22
     - The circuit faults stop reaching the simulation once their blocks are drawn: ``postamp_load_slip`` and
       ``buffer_bias_leg_width`` patched only ``cells/*.sp``, while the receiver runs the extraction of the
       unchanged GDS.
     - High
     - Each circuit fault patches the cell and its layout script alike, and its ``build`` remakes that GDS
       (``make -B build/gds/postamp.gds``, ``make -B build/gds/bias.gds``).
     - ``signoff run`` faults with every block drawn: ``postamp_load_slip`` caught by ``postamp_bw`` (4.35 to
       5.24 GHz at the five corners, at least 6 GHz) and ``buffer_bias_leg_width`` by ``model_bandwidth`` (1.64 to
       2.74 GHz, at least 3 GHz).
   * - 23
     - Mirroring the dummy about the centre line cannot balance a row drawn dummy, main, main, dummy: the dummy's
       nets span the whole row and the main stage's only its middle (INR 41.7 fF against IN 19.4, OUTR 22.8
       against 9.2), and matching by lengthening the main stage's nets would add about 60 fF where the bandwidth
       is set.
     - High
     - ``layout/tia_core.py`` draws the dummy as the main stage's mirror image, the two halves interleaved, so
       both stages' nets span alike; the dummy's nets were shortened, never the main stage's lengthened. The
       extraction gives IN 27.8 and INR 30.7 fF, OUTA 12.6 and OUTR 12.8, X 9.8 and 9.8, Y 12.4 and 12.3, G3 6.8
       and 6.9, S4 17.2 and 17.4 fF (``doc/failures/extracted_supply_rejection.rst``); with the power-down
       devices drawn in, IN 30.2 and INR 33.0, Y 12.6 and 12.5, X 9.9 and 9.9 fF.
     - CI row ``supply_rejection`` at every corner (22.8 dB at ff_cold); ``bw`` (3.20 GHz) and ``bw_light``
       (3.12 GHz) at ss_hot; ``core_bw`` in ``signoff run signoff/tia_core.toml`` (3.56 GHz at ss_hot).
   * - 24
     - A 5% capacitance match per net may leave the supply rejection under 20 dB at ff_cold, before the other
       drawn blocks add their own imbalance.
     - Medium
     - The rejection is a project row, judged on the drawn receiver at every corner; the per-net comparison of row
       23 was a guide only.
     - CI row ``supply_rejection``: 22.8 dB at ff_cold (at 3.60 GHz), 24.5 dB at ss_cold, 31.7 dB at ff_hot, at
       least 20 dB; the input-referred figure is printed beside it by ``hairo/supply.py``.
   * - 25
     - Raising R_Y for bandwidth moves two thin rows: ``step_in_ringing`` (6.8% against 10% at ff_cold) and
       ``m4_saturated`` (36 mV at ss_cold).
     - Medium
     - R_Y was not raised: 1.2 times R_Y gave 12.8% of ``step_in_ringing`` at ff_cold, over its limit. The
       bandwidth came from capacitive degeneration of the post-amplifier instead, at a cost in the noise stretch
       row (1.63 uA rms at ff_hot against 1.5), and each attempt's cost is recorded in
       ``doc/failures/drawn_receiver_bandwidth.rst``.
     - Locked ``step`` rows at every corner (``step_in_ringing`` 8.17% at ff_cold, at most 10%);
       ``m4_saturated`` in ``signoff run signoff/hairo_op.toml`` (34.9 mV at ss_cold, at least 0).
   * - 26
     - Waking under 1 mA of light cannot settle: the DC light range ends at 349 uA (ss_hot) to 820 uA (ff_hot), so
       at 1 mA the sink and ``ctl`` sit at their limits and v(outp, outn) never comes within 10 mV.
     - Medium
     - The wake rows are judged at 0 and 200 uA. While off, a clamp at each stage's input (12 um NMOS, gate held
       high until the sinks' bias is up) takes up to 1 mA with the input under 0.1 V, and the headers over R_Y and
       the pull-downs on Y and VB2 keep M1 and M2 off, so the light draws nothing from vdd. After the edge under 1 mA
       the input rose over vdd for about 1 us until the loop's sink took the light. A PMOS detector at each
       stage's input, its gate on the mirror's ``pg``, now holds the clamp's gate up while the input nears vdd,
       so the clamp takes what M4 and the sink do not (``doc/failures/light_wake_over_rail.rst``); the receiver
       recovers once the light returns to 200 uA.
     - CI rows ``off_light_current`` and ``off_light_headroom`` under 1 mA at every corner; ``wake`` at 0 and
       200 uA; ``wake_light_headroom`` at 1 mA at every corner (62 mV under vdd at ss_cold); ``make light-wake``
       (``doc/runs/light_wake.txt``).
   * - 27
     - A wake row on v(outp, outn) alone passes a receiver that never wakes, because the output is held near zero
       while off.
     - High
     - The wake time is the latest of three: the output within 10 mV, the supply current within 5% of the value
       of an operating point with pd low in the same deck, and ``ctl`` at least 100 mV from either rail. A condition
       still unmet when pd rises again counts as the whole 3 us that pd stays low, so the row fails. The burst eye
       2 us after the edge shows the receiver working.
     - CI rows ``wake`` and ``burst_eye`` at every corner at 0 and 200 uA; ``tests/test_wake.py`` (an output held at
       zero with the current never settled gives 3 us).
   * - 28
     - A bias leg left uncut may move no figure: with the reference sunk, the shared mirror gates go off and every
       leg with them.
     - Medium
     - The planted fault is a switch whose absence a power-down row shows: the reference sink ``xsref`` drawn with
       its gate on vss, in ``cells/bias.sp`` and ``layout/bias.py`` alike, the GDS remade
       (``tests/faults/reference_sink_gate_on_vss.patch``). With pd high the reference then still flows into the
       bias, whose NMOS mirrors draw their legs from the pulled-up PMOS cascode gate and the loop's bias line; with
       pd low the receiver works as built, so only the power-down rows see it.
     - ``signoff run`` faults: caught by ``off_current`` at every corner (30.4 to 34.6 uA, at most 5 uA).
   * - 29
     - The burst eye's run is too long for CI at the eye bench's step: 2 us of wake at a 2 ps step is about a
       million points a corner.
     - Medium
     - The burst bench steps at up to 2 ns through the wake, and a source that drives only its own resistor puts a
       breakpoint every 10 ps over the pattern (``benches/burst_prbs7.inc``, written by ``make prbs``), so the
       pattern's 30 ps edges are resolved there.
     - One burst run timed; the whole CI time in the README.
   * - 30
     - The first budget of the limiting amplifier asked more gain-bandwidth than a stage gives here: 36 dB at
       5 GHz needs about 28 GHz a stage, and a resistively loaded NMOS pair reaches 10 to 12 GHz at ss_hot.
     - High
     - The budget is 32 dB and 4 GHz within 4 mW. The sweep (fT 23 to 32 GHz at gm/Id 10 to 8 at ss_hot) chose
       stages that cancel the next gate's Miller capacitance with cross-coupled capacitors, closed in pairs by a
       small feedback pair, behind PMOS followers that take the front end's 0.28 to 0.60 V common mode
       (``cells/la.sp``, ``doc/failures/la_plain_stage_bandwidth.rst``). The bandwidth at ff_hot (3.71 GHz), the
       power (4.06 mW) and the jitter at ss_hot (21.0 ps) stay open in ``signoff/pending``
       (``doc/failures/la_corner_closure.rst``).
     - ``make design`` (``doc/runs/mos_sweep.txt``); CI rows ``la_gain``, ``la_bw``, ``la_power``, ``la_swing``
       and the eye and jitter rows at every corner.
   * - 31
     - No run showed the front end's rows with the limiting amplifier as its load; a few fF over the 50 fF of the
       locked benches take the bandwidth (3.20 against 3 GHz at ss_hot) or the overshoot (13.1 against 15% at
       ff_cold) over, and limiting hides it from the chain's eye.
     - High
     - The amplifier's input is PMOS followers of 12 um, about 10 fF a side with the 3.32 fF wire. The bandwidth,
       peaking and step rows are rerun at ``outp``/``outn`` inside ``hairo_lrx`` at the specification's limits.
     - CI rows ``la_cin`` (Im(Y)/omega from 1 to 5 GHz, ``hairo/admittance.py``), ``lrx_fe_bw``,
       ``lrx_fe_peaking``, ``lrx_step_out_overshoot``, ``lrx_step_out_ringing`` and ``lrx_step_in_ringing`` at
       every corner.
   * - 32
     - DC light steps and the wake wind up the amplifier's offset loop, and a correction at ``outp``/``outn``
       would fight the front end's own integrator.
     - Medium
     - The correction is injected at the first stage's outputs (s1p, s1n). The loop's hold capacitor sits between
       the injector's two gates with both plates behind switches, so its charge is held while ``pd`` is high and
       the loop moves at about 2.5 mV/us, which keeps its wind-up after a wake to about 1 mV
       (``doc/failures/la_offset_hold_leakage.rst``, ``doc/failures/la_offset_hold_reference.rst``).
     - CI rows ``lrx_burst_eye`` (a burst 3 us after ``pd`` falls, at 0 and 200 uA), ``la_loop_pm`` and
       ``lrx_flow`` at 0 and 200 uA, and ``lrx_offset`` over the 40 samples.
   * - 33
     - At 1.08 V and 85 C the limiting amplifier misses ``la_bw`` (3.46 GHz, ss) and ``lrx_off_current``
       (21.7 uA, ff).
     - Medium
     - None yet; both rows stay in ``signoff/pending``.
     - ``make crossings`` with ``lrx_ac`` and ``lrx_off``, schematic (``doc/runs/crossings.txt``).

Findings 28 and 30 of the review of the limiting receiver, and the detector's part of finding 29, concern the
loss-of-signal detector, which is not built yet. They stay open with it in ``signoff/pending`` (row ``los``) and
get their tests and runs when it is built. Of that review's lesser findings, the amplifier's tails leak with
``pd`` high more than the chain's 10 uA allow at ff_hot (24.6 uA, open in ``signoff/pending``,
``doc/failures/la_off_tail_leakage.rst``).

Three lesser findings of the power-down review are handled as follows. Every bench drives ``pd`` from the corner's
own ``vdd`` through 1 kOhm (``benches/off.sp``, ``benches/wake.sp``, ``benches/burst.sp``). Every power-down row has
a lower bound of zero beside its limit, so a negative current or time fails, and a wake never reached counts as the
whole 3 us that ``pd`` stays low (``tests/test_wake.py``). The loop has no separate fast-acquire mode: it wakes with
its one smaller Miller capacitor (``doc/failures/wake_loop_settling.rst``), whose phase margin the locked row
``loop_pm`` judges at every corner at 0 and 200 uA (84.6 degrees at worst).
