PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: osc check test signoff tables clean

osc:
	signoff sim signoff/whirl.toml osc --corner tt --samples 0 --out build/osc

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest tests -q

# Every configuration is run whole, so one that fails does not hide the next.
signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

tables:
	$(PYTHON) sizing/sweep_mos.py
	$(PYTHON) sizing/delay_table.py
	$(PYTHON) sizing/trim_table.py

clean:
	rm -rf build spec .pytest_cache
