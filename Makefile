CONFIG := signoff/rosebay_droop.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test pytest signoff pending untrimmed clean layout

run:
	signoff sim $(CONFIG) dc_fast --corner tt

test: layout pending pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

untrimmed:
	signoff sim $(CONFIG) dc_fast --corner ff_hot,ss_hot --at trim=4 --out build/untrimmed

layout: build/layout/ota1.gds

build/layout/ota1.gds: layout/ota1.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ota1.tcl > magic.log 2>&1
	@grep -i "stub clash\|error" build/layout/magic.log || true
	test -s build/layout/ota1.gds
