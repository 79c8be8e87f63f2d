PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
GDS := build/gds/tia_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := x_ss_bcs_hot x_ff_hot_low x_ff_bcs_cold_high x_ss_wcs_high
TYPICAL_BENCHES := ac noise eye power step loop
PLOT_PYTHON ?= build/venv/bin/python3
PLOT_RUNS := build/plots/runs

.PHONY: typical check test signoff layout plot datasheet design crossings records prbs clean

typical:
	@mkdir -p build
	@for bench in $(TYPICAL_BENCHES); do \
	    $(SIGNOFF) sim signoff/hairo.toml $$bench --corner tt > build/typical-$$bench.txt 2>&1; status=$$?; \
	    cat build/typical-$$bench.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

check: layout test signoff

layout: $(GDS)

$(GDS): layout/tia_core.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module"; exit 1; }
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/tia_core.py $@

# the layout picture in the README, drawn from the GDS by layout/plot.py
plot: $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/plot.py $(GDS) doc/tia_core_layout.png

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
	for run in $(foreach corner,$(CORNERS),ac@$(corner) noise@$(corner)) $$(for corner in $$eyes; do echo eye@$$corner; done) loop@tt; do \
	    bench=$${run%@*}; corner=$${run#*@}; samples=; [ $$bench = eye ] && samples="--samples 0"; \
	    echo "== $(SIGNOFF) sim signoff/hairo.toml $$bench --corner $$corner $$samples -j 2"; \
	    $(SIGNOFF) sim signoff/hairo.toml $$bench --corner $$corner $$samples -j 2 > $(PLOT_RUNS)/$$bench-$$corner.log 2>&1 \
	        || { cat $(PLOT_RUNS)/$$bench-$$corner.log; exit 1; }; \
	    mkdir -p $(PLOT_RUNS)/$$bench; cp -r build/signoff/hairo.sim.$$bench/spec/$$bench/. $(PLOT_RUNS)/$$bench/; \
	done; \
	PYTHONPATH=. $(PLOT_PYTHON) doc/plots.py $(PLOT_RUNS) doc --eye $$eyes

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# design-time runs, recorded in doc/runs
design:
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

# each block's shortest bench at the crossings of the specification's ranges
crossings:
	@mkdir -p doc/runs
	$(PYTHON) design/record.py doc/runs/crossings.txt $(foreach corner,$(CROSSINGS),\
	    benches/op.sp@$(corner) benches/ac.sp@$(corner) benches/step.sp@$(corner) \
	    benches/loop.sp@$(corner)@ipd_dc=0 benches/loop.sp@$(corner)@ipd_dc=200e-6)

# long records on the model at every corner, written to doc/runs/long_records.txt
records: $(GDS)
	$(PYTHON) design/long_records.py doc/runs/long_records.txt $(CORNERS)

prbs:
	$(PYTHON) -m hairo.prbs benches/prbs7.inc

clean:
	rm -rf build
