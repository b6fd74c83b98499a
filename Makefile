# balnest build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup demo test unit signoff sim results crossings clean

# install the Python packages into a local environment
setup:
	bash scripts/setup.sh

# whole buffer at the typical corner, OUT against 2*IN
demo:
	signoff sim signoff/balnest.toml transfer --corner tt
	@grep -E '^(in|outside:) ' build/signoff/balnest.sim.transfer/spec/transfer/tt/run.log

# project tests, then sign-off on every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# one bench at one corner while designing, e.g. make sim BENCH=loop CORNER=tt
BENCH ?= loop
CORNER ?= tt
sim:
	signoff sim signoff/balnest.toml $(BENCH) --corner $(CORNER)

# the README's table of results, from the last signoff run
results:
	$(PYTHON) scripts/results_table.py

# every row at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
