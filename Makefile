PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
GDS := build/gds/tia_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := x_ss_bcs_hot x_ff_hot_low x_ff_bcs_cold_high x_ss_wcs_high
TYPICAL_BENCHES := ac noise eye power step loop

.PHONY: typical check test signoff layout plot model design crossings prbs clean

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

test:
	$(PYTHON) -m pytest -q tests

# the model fitted at tt and compared with the transistors, its fit left in build/signoff/hairo.sim.model
model: $(GDS)
	$(SIGNOFF) sim signoff/hairo.toml model --corner tt -j 2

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

prbs:
	$(PYTHON) -m hairo.prbs benches/prbs7.inc

clean:
	rm -rf build
