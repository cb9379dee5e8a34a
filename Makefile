# REITH: benches, measurement code and sign-off

PYTHON ?= python3
# every configuration; the locked limits files are included by them, not run alone
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending sfdr lint

check: test signoff pending

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# typical SFDR from the schematic, one run
sfdr:
	signoff sim signoff/reith.toml sfdr --corner tt
