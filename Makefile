# acaboost build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/acaboost.toml
VVP := build/rtl/mode_controller.vvp
GDS := build/layout/sense_core.gds

.PHONY: all setup rtl test startup layout signoff check crossings pending clean

all: check

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

rtl: $(VVP)

$(VVP): rtl/mode_controller.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

test: setup rtl
	$(PYTHON) -m pytest -q tests

# start-up transient at typical, with a plot of VOUT and the inductor current
startup: setup rtl layout
	signoff sim $(CONFIG) startup --corner tt
	$(PYTHON) scripts/plot_startup.py build/signoff/acaboost.sim.startup/spec/startup/tt/startup.dat doc/startup_tt.png

# sense core GDS from the kit's PCells, with the klayout module of the EDA Python
layout: $(GDS)

$(GDS): layout/sense_core.py
	$${PYTHON_EXE:-python3} layout/sense_core.py

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/sense_core.toml

# crossings of the supply, temperature and passive ranges, outside CI; results in doc/crossings.rst
crossings: rtl layout
	# a miss at a crossing is recorded in the document, so the verdict does not stop the table
	signoff run signoff/crossings.toml || true
	$(PYTHON) scripts/crossings_table.py signoff/crossings.toml build/signoff/crossings/spec/values.csv doc/crossings.rst

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the pending list is printed whatever the verdict
check: test rtl layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/sense_core.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
