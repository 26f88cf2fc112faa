# Slitank

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all test pytest signoff pending clean

# whole oscillator at typical: frequencies, buffer swing and power
all:
	signoff sim signoff/slitank.toml whole --corner tt

test: pytest signoff pending

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
