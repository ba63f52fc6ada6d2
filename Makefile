# ==============================================================================
# Makefile -- LINEXA builds, benches and tests
# ==============================================================================
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/linexa.toml
CORNER  ?= tt
JOBS    ?= 8
BENCHES := trim span expo noise psrr power channel loops startup supply_square code_step
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel check test cases $(BENCHES) clean

all: cosim

include tools/cosim.mk

# ------------------------------------------------------------------------------
# Main job: the whole channel at typical
# ------------------------------------------------------------------------------
channel: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# ------------------------------------------------------------------------------
# One bench at one corner, for example: make loops CORNER=ss_cold
# ------------------------------------------------------------------------------
$(filter-out channel,$(BENCHES)): cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
cases:
	$(PYTHON) tests/make_cases.py

check:
	$(PYTHON) -m unittest discover -s tests -t .

test: check cosim
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
