# Mazik build and checks
PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables vco loop loop-behavioural blocks test pytest signoff pending clean

all: tables loop

# gm/ID and delay tables from the kit's models
tables:
	$(PYTHON) -m mazik.tables --corner typical --out build/tables

# Oscillator bench at one corner
vco:
	$(PYTHON) benches/vco.py --corner $(CORNER)

# Closed loop on transistors, with the lock transient plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)

# Closed loop with every block behavioural
loop-behavioural:
	$(PYTHON) benches/loop.py --corner $(CORNER) --behavioural all

# PFD, pump and filter closed through a behavioural oscillator, with the charge sweep
.PHONY: pump
pump:
	$(PYTHON) benches/pump.py --corner $(CORNER)

# Block benches used for sizing
blocks:
	$(PYTHON) benches/pump_block.py --corner $(CORNER)
	$(PYTHON) benches/pfd_block.py --corner $(CORNER)
	$(PYTHON) benches/divider_block.py --corner $(CORNER)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
