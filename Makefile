PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIGNOFF ?= signoff
# the project's own Python environment: the benches' post scripts run as python3, so it goes first on the path
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# every block script in layout/ draws the cell of its name; kit.py holds their shared primitives
LAYOUT_TOOLS := layout/kit.py layout/plot.py layout/floorplan.py
DRAWN := $(basename $(notdir $(filter-out $(LAYOUT_TOOLS),$(wildcard layout/*.py))))
GDS := $(DRAWN:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := x_ss_bcs_hot x_ff_hot_low x_ff_bcs_cold_high x_ss_wcs_high
TYPICAL_BENCHES := ac noise eye power step loop
CHAIN_TYPICAL_BENCHES := lrx_ac lrx_eye lrx_power
PLOT_PYTHON ?= $(VENV)/bin/python3
PLOT_RUNS := build/plots/runs

.PHONY: typical check test signoff layout plot floorplan model datasheet design crossings records prbs clean interface \
	interface-configs light-range output-swing supply-rejection overload-eye block-power input-pmos-load \
	postamp-pmos-load light-wake

typical: $(GDS) $(VENV)/.done
	@mkdir -p build
	@for run in $(TYPICAL_BENCHES:%=hairo:%) $(CHAIN_TYPICAL_BENCHES:%=hairo_lrx:%); do \
	    config=$${run%%:*}; bench=$${run#*:}; \
	    $(SIGNOFF) sim signoff/$$config.toml $$bench --corner tt > build/typical-$$bench.txt 2>&1; status=$$?; \
	    cat build/typical-$$bench.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

check: layout test signoff

signoff: $(GDS) $(VENV)/.done

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/$*.py $@

# the layout pictures in the README, drawn from the GDS by layout/plot.py
plot: $(GDS)
	@for cell in $(DRAWN); do \
	    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/plot.py \
	        build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# the floorplan of the drawn blocks and the wire loads between them, which cells/hairo_rx.sp carries
floorplan: $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/floorplan.py build/gds doc/floorplan.png

# the datasheet from the last signoff run of each configuration, and its curves from single-corner runs
# matplotlib goes into the venv here and never in CI
datasheet: $(GDS)
	$(PYTHON) doc/datasheet.py $(CONFIGS)
	@$(PLOT_PYTHON) -c "import matplotlib, numpy" 2> /dev/null || { \
	    python3 -m venv build/venv && \
	    build/venv/bin/pip install -q --disable-pip-version-check numpy matplotlib; }
	@worst=$$($(PYTHON) doc/datasheet.py --worst eye $(CONFIGS)) || exit 1; \
	rm -rf $(PLOT_RUNS); mkdir -p $(PLOT_RUNS); \
	eyes=tt; [ "$$worst" = tt ] || eyes="tt $$worst"; \
	for run in $(foreach corner,$(CORNERS),ac@$(corner) noise@$(corner) supply@$(corner) wake@$(corner)) $$(for corner in $$eyes; do echo eye@$$corner; done) loop@tt; do \
	    bench=$${run%@*}; corner=$${run#*@}; samples=; [ $$bench = eye ] && samples="--samples 0"; \
	    echo "== $(SIGNOFF) sim signoff/hairo.toml $$bench --corner $$corner $$samples -j 2"; \
	    $(SIGNOFF) sim signoff/hairo.toml $$bench --corner $$corner $$samples -j 2 > $(PLOT_RUNS)/$$bench-$$corner.log 2>&1 \
	        || { cat $(PLOT_RUNS)/$$bench-$$corner.log; exit 1; }; \
	    mkdir -p $(PLOT_RUNS)/$$bench; cp -r build/signoff/hairo.sim.$$bench/spec/$$bench/. $(PLOT_RUNS)/$$bench/; \
	done; \
	PYTHONPATH=. $(PLOT_PYTHON) doc/plots.py $(PLOT_RUNS) doc --eye $$eyes

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest
	touch $@

# the model fitted at tt and compared with the transistors, its fit left in build/signoff/hairo.sim.model
model: $(GDS) $(VENV)/.done
	$(SIGNOFF) sim signoff/hairo.toml model --corner tt -j 2

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# design-time runs, recorded in doc/runs
design: $(VENV)/.done
	@mkdir -p doc/runs
	$(PYTHON) design/record.py doc/runs/tia_m1_gmid.txt design/tia_m1_gmid.sp@ss_cold
	$(PYTHON) design/record.py doc/runs/tia_op.txt $(foreach corner,$(CORNERS) $(CROSSINGS),design/tia_op.sp@$(corner))
	$(PYTHON) design/record.py doc/runs/tia_replica.txt design/tia_replica.sp@tt design/tia_replica.sp@ss_cold
	@mkdir -p build/design
	sed -e 's/^xm1 out y in /xm1 out g1 in /' -e '/^xm1 out g1 in /a vbreak g1 y dc 0 ac 0' \
	    cells/tia_core.sp > build/design/tia_core_probed.sp
	grep -q '^vbreak g1 y' build/design/tia_core_probed.sp
	$(PYTHON) design/record.py doc/runs/tia_loopgain.txt design/tia_loopgain.sp@tt design/tia_loopgain.sp@ff_cold
	sed -e 's/^xdcoc outp outn /xdcoc outn outp /' cells/hairo_rx.sp > build/design/hairo_rx_swapped.sp
	grep -q '^xdcoc outn outp ' build/design/hairo_rx_swapped.sp
	$(PYTHON) design/record.py doc/runs/loop_sign.txt design/loop_sign.sp@tt benches/offset.sp@tt
	$(PYTHON) design/record.py doc/runs/tia_step.txt $(foreach corner,$(CORNERS),design/tia_step.sp@$(corner))
	$(PYTHON) design/record.py doc/runs/mos_sweep.txt design/mos_sweep.sp@tt design/mos_sweep.sp@ss_hot

# each block's shortest bench at the crossings of the specification's ranges, the front end's and the limiting chain's
crossings: $(VENV)/.done
	@mkdir -p doc/runs
	$(PYTHON) design/record.py doc/runs/crossings.txt $(foreach corner,$(CROSSINGS),\
	    benches/op.sp@$(corner) benches/ac.sp@$(corner) benches/step.sp@$(corner) \
	    benches/loop.sp@$(corner)@ipd_dc=0 benches/loop.sp@$(corner)@ipd_dc=200e-6 \
	    benches/lrx_ac.sp@$(corner) benches/lrx_off.sp@$(corner))

# long records on the model at every corner, written to doc/runs/long_records.txt
records: $(GDS) $(VENV)/.done
	$(PYTHON) design/long_records.py doc/runs/long_records.txt $(CORNERS)

prbs:
	$(PYTHON) -m hairo.prbs benches/prbs7.inc
	$(PYTHON) -m hairo.prbs --level-param ipd_pp design/prbs7_level.inc
	$(PYTHON) -m hairo.prbs --start 2.3e-6 --grid benches/burst_prbs7.inc
	$(PYTHON) -m hairo.prbs --level-param ipd_pp benches/lrx_prbs7.inc
	$(PYTHON) -m hairo.prbs --unit-interval 125e-12 benches/lrx_prbs7_8g.inc
	$(PYTHON) -m hairo.prbs --start 3.3e-6 --grid benches/lrx_burst_prbs7.inc

# interface figures and the two load variants, recorded in doc/runs and never part of make check
RECORD := $(PYTHON) design/record_sim.py
CORNER_LIST := tt,ss_cold,ss_hot,ff_cold,ff_hot
VARIANTS := build/design/tia_core_pmos_load.sp build/design/postamp_pmos_load.sp

# each record already runs two simulations at once, so make -j must not start several records
.NOTPARALLEL:

interface: light-range output-swing supply-rejection overload-eye block-power input-pmos-load postamp-pmos-load light-wake

interface-configs: $(GDS) $(VARIANTS) $(VENV)/.done
	@for config in design/interface.toml design/schematic.toml design/input_pmos_load.toml \
	    design/postamp_pmos_load.toml design/power_down.toml; do $(SIGNOFF) validate $$config || exit 1; done

light-range: interface-configs
	$(RECORD) doc/runs/light_range.txt --target $@ \
	    --note "DC photocurrent swept from 0 to 1 mA in 2 uA steps with the loop closed and no signal." \
	    --note "light_range_ua is the current at which |v(outp, outn)| first exceeds 10 mV." \
	    --note "light_ac and light_noise are the ac and noise benches under DC light. The photocurrent carries no shot noise." \
	    --note "The light sweep is a DC run on the schematic, which the capacitance-only extraction leaves unchanged." \
	    --sim "design/schematic.toml light --corner $(CORNER_LIST)" \
	    --sim "design/interface.toml light_ac light_noise --corner ss_hot,ss_cold --at ipd_dc=0,200e-6,340e-6"

output-swing: interface-configs
	$(RECORD) doc/runs/output_swing.txt --target $@ \
	    --note "Input: a zero-mean 100 MHz sine into the photodiode, its amplitude growing linearly to 1 mA over 40 periods, no DC light." \
	    --note "Swing: peak-to-peak of v(outp) or v(outn) over the period in which that output's gain (its peak-to-peak over the input's) is 1 dB below its gain in the first whole period." \
	    --note "swing_mv is the smaller of the two sides. cm_v is (v(outp) + v(outn)) / 2 at rest." \
	    --sim "design/interface.toml swing --corner $(CORNER_LIST)"

supply-rejection: interface-configs
	$(RECORD) doc/runs/supply_rejection.txt --target $@ \
	    --note "Rejection: -20 log10 |v(outp, outn) / v(vdd)| with 1 V of AC on vdd and no light, worst over 10 MHz to 5 GHz." \
	    --note "cm_100mhz_db is the common-mode output over v(vdd) at 100 MHz. No mismatch is drawn." \
	    --sim "signoff/hairo.toml supply --corner tt" \
	    --sim "signoff/hairo.toml supply --corner tt --schematic"

overload-eye: interface-configs
	$(RECORD) doc/runs/overload_eye.txt --target $@ \
	    --note "The PRBS7 of the eye bench at ipd_pp peak-to-peak, starting at the pattern's mean. The 100 uA runs repeat the eye bench." \
	    --note "eye_centre_mv is the level midway between the lowest one and the highest zero at the best sampling delay." \
	    --sim "design/interface.toml overload --corner tt,ss_cold --at ipd_pp=100e-6,500e-6,1e-3"

light-wake: interface-configs
	$(RECORD) doc/runs/light_wake.txt --target $@ \
	    --note "pd falls at 0.3 us under 1 mA of DC light, which ramps to 200 uA from 3.3 to 3.4 us; the run ends at 7.4 us." \
	    --note "over_rail_us is the time v(iin) spends above vdd after the edge; recovery_us runs from the end of the ramp until |v(outp, outn)| stays under 10 mV." \
	    --sim "design/power_down.toml recovery --corner $(CORNER_LIST)"

block-power: interface-configs
	$(RECORD) doc/runs/block_power.txt --target $@ \
	    --note "Mean over the last 2 ns of a 10 ns transient with no light, through an ammeter in each block's supply pin." \
	    --note "The reference is the bench's 100 uA source from vdd. The cancellation sinks draw their current from the input stage." \
	    --sim "design/interface.toml blocks --corner tt"

input-pmos-load: interface-configs
	$(RECORD) doc/runs/input_pmos_load.txt --target $@ \
	    --note "built: the input stage as built. pmos_load: a PMOS source of 32 fingers of 4 um from xp1 beside R_O at 1.7 kOhm." \
	    --sim "built: design/schematic.toml ac density stage --corner ss_cold,tt" \
	    --sim "pmos_load: design/input_pmos_load.toml ac density stage source --corner ss_cold,tt"

postamp-pmos-load: interface-configs
	$(RECORD) doc/runs/postamp_pmos_load.txt --target $@ \
	    --note "built: the post-amplifier as built. pmos_load: PMOS sources 14 times xmpd beside 3.7 kOhm loads." \
	    --sim "built: design/schematic.toml ac density postamp_stage --corner ss_hot,tt" \
	    --sim "pmos_load: design/postamp_pmos_load.toml ac density postamp_stage --corner ss_hot,tt"

# design variants made from the cells, so that they follow every change of the circuit as built
build/design/tia_core_pmos_load.sp: cells/tia_core.sp design/tia_core_pmos_load.sed
	@mkdir -p build/design
	sed -f design/tia_core_pmos_load.sed cells/tia_core.sp > $@
	test $$(diff cells/tia_core.sp $@ | grep -c '^>') -eq 2

build/design/postamp_pmos_load.sp: cells/postamp.sp design/postamp_pmos_load.sed
	@mkdir -p build/design
	sed -f design/postamp_pmos_load.sed cells/postamp.sp > $@
	test $$(diff cells/postamp.sp $@ | grep -c '^>') -eq 4

clean:
	rm -rf build
