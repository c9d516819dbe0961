CONFIG := signoff/rosebay_droop.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test pytest signoff pending untrimmed clean

run:
	signoff sim $(CONFIG) dc_fast --corner tt

test: pending pytest signoff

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
