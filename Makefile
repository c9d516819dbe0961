CONFIG := signoff/rosebay_droop.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EXTRA := benches/extra.toml
CROSSED := ff_lowv_hot,ff_cold,ss_lowrc_hot,ss_lowrc_cold,ff_highrc_hot,ff_highrc_cold
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores > 2 ? cores * 3 / 4 : 2 )))

.PHONY: run test pytest signoff pending untrimmed sine sine-slow crossed clean layout picture plots

run: layout
	signoff sim $(CONFIG) dc_fast --corner tt

test: layout pending pytest signoff

pytest:
	python3 -m pytest -q tests

# Every configuration runs even when an earlier one fails, and the target fails if any did. Three
# simulations run at once for every four cores, because on an 8-core machine here each run took up to
# twice its lone CPU time with eight beside it, while the model's 44 runs need the slots.
signoff:
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

untrimmed: layout
	signoff sim $(CONFIG) dc_fast --corner ff_hot,ss_hot --at trim=4 --out build/untrimmed

sine: layout
	signoff sim $(EXTRA) sine_fast --corner tt,ss_hot,ss_cold --out build/sine_fast

sine-slow: layout
	signoff sim $(EXTRA) sine_slow --corner tt,ss_hot --out build/sine_slow

# Every bench runs even when an earlier one misses a row, and the target fails if any did.
crossed: layout
	status=0; for bench in ota1_loop ota2_loop direct_step vtoi_loop startup comparator dac_match dac_edges; do \
	    signoff sim $(EXTRA) $$bench --samples 0 --corner $(CROSSED) --out build/crossed/$$bench || status=1; done; \
	signoff sim $(EXTRA) dc_slow --corner ss_cold,ff_hot --out build/crossed/dc_slow || status=1; exit $$status

# The script takes seconds, so it runs every time and a patched copy is never judged on an old GDS.
layout:
	mkdir -p build/layout && rm -f build/layout/ota1.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ota1.tcl > magic.log 2>&1
	@grep -i "stub clash\|error" build/layout/magic.log || true
	test -s build/layout/ota1.gds

picture: layout
	$(PYTHON_EXE) layout/ota1_png.py build/layout/ota1.gds doc/ota1_layout.png

# The spectra need make sine and make sine-slow first. A missed row still leaves its figures for the plots.
plots: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/plots/model || test -s build/plots/model/spec/model/tt/model_parameters.json
	signoff sim $(CONFIG) ota1_loop --corner tt --out build/plots/ota1_loop || test -s build/plots/ota1_loop/spec/ota1_loop/tt/ota1_loop_gain_1.txt
	signoff sim $(CONFIG) dc_fast --corner tt --out build/plots/dc_fast || test -s build/plots/dc_fast/spec/dc_fast/tt/dc_codes.txt
	PYTHONPATH=$(CURDIR) python3 doc/plots.py
