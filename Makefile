# acaboost build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/acaboost.toml
VVP := build/rtl/mode_controller.vvp

.PHONY: all setup rtl test startup signoff check pending clean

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
startup: setup rtl
	signoff sim $(CONFIG) startup --corner tt
	$(PYTHON) scripts/plot_startup.py build/signoff/acaboost.sim.startup/spec/startup/tt/startup.dat doc/startup_tt.png

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the pending list is printed whatever the verdict
check: test rtl
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
