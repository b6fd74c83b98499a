# balnest build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: kit setup demo test unit schematic-check signoff sim results gds layout layout-png rules crossings datasheet-data datasheet model-records mode-changes clean

# install the Python packages into a local environment
setup:
	bash scripts/setup.sh

# both buffers at the typical corner, OUT against 2*IN
demo: layout
	@for buffer in balnest balnest_heavy; do \
	  echo "== $$buffer, OUT against twice IN"; \
	  signoff sim signoff/$$buffer.toml transfer --corner tt --out build/demo/$$buffer > build/demo.log 2>&1 || { cat build/demo.log; exit 1; }; \
	  grep -E '^(in|outside:) ' build/demo/$$buffer/spec/transfer/tt/run.log || exit 1; \
	done

# project tests, then sign-off on every configuration
test: unit rules schematic-check signoff

unit:
	$(PYTHON) -m pytest -q tests

# the testbench schematic, netlisted by xschem into build/xschem/ and run in ngspice
schematic-check:
	$(PYTHON) scripts/schematic_check.py

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# one bench at one corner while designing, e.g. make sim BENCH=loop CORNER=tt
BENCH ?= loop
CORNER ?= tt
sim: layout
	signoff sim signoff/balnest.toml $(BENCH) --corner $(CORNER)

# the drawn blocks, build/gds/BLOCK.gds, with the rhigh implants that Magic leaves out
DRAWN ?= ncm_amplifier ncm4_amplifier beta_multiplier bias_mirrors feedback_divider
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

# stop early, and by name, where the kit is not at PDK_ROOT
kit:
	@test -f $(MAGICRC) || { echo "make: no IHP SG13G2 kit at PDK_ROOT=$(PDK_ROOT) ($(MAGICRC) is missing); set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }

gds: kit
	@for block in $(DRAWN); do \
	  rm -f build/gds/$$block.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null && test -s build/gds/$$block.gds && \
	  $(PYTHON) scripts/rhigh_layers.py build/gds/$$block.gds || exit 1; \
	done

# their extractions, with the schematic's device names for the benches' probes
# signoff extract takes a configuration's extracted netlist as given, so it
# extracts through a copy of the block's configuration without that key.
layout: gds
	@mkdir -p build/extracted; for block in $(DRAWN); do \
	  rm -f build/extracted/$$block.spice build/extracted/$${block}_named.spice; \
	  grep -v '^extracted = ' signoff/$$block.toml > build/extracted/$$block.toml && \
	  signoff extract build/extracted/$$block.toml $$block && \
	  $(PYTHON) scripts/name_devices.py build/extracted/$$block.spice circuits/$$block.sp build/extracted/$${block}_named.spice || exit 1; \
	done

# LU.b tie distance and wide-metal spacing of the drawn blocks
rules: gds
	@for block in $(DRAWN); do $(PYTHON) scripts/layout_rules.py build/gds/$$block.gds $$block || exit 1; done

layout-png: layout
	@for block in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

# the README's table of results, from the last signoff run
results:
	$(PYTHON) scripts/results_table.py

# every row at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) scripts/crossings.py

# the datasheet's plot simulations, one ngspice at a time, outside CI
datasheet-data: layout
	$(PYTHON) scripts/datasheet.py data

# the datasheet's plots and its table from a sign-off run, e.g. make datasheet COMMIT=1b47db8
VALUES ?= build/signoff/balnest/spec/values.csv
datasheet:
	@test -n "$(COMMIT)" || { echo "make datasheet: name the commit of the sign-off run behind $(VALUES), e.g. COMMIT=1b47db8" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py plots
	$(PYTHON) scripts/datasheet.py table --values $(VALUES) --commit "$(COMMIT)"

# settling against load and the noise spectrum from the model, with transistor points, outside CI
model-records: layout
	$(PYTHON) scripts/model_records.py

# EN, RANGE and supply changes of both buffers, recorded in doc/mode_changes.md, outside CI
mode-changes: layout
	$(PYTHON) scripts/mode_changes.py

clean:
	rm -rf build
