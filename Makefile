# Mazik build and checks
PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables vco loop loop-behavioural monitor pump reference-edges divider standby blocks logic reset lint flow noise model \
        oscillator-tables cold-start-sweep temperature-ramp drift crossings divider-second-draw divider-free-running \
        datasheet datasheet-runs test \
        pytest signoff pending clean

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

# Behavioural loop with the logic in d_cosim, the monitor bench at one corner
monitor:
	$(PYTHON) benches/monitor.py --corner $(CORNER)

# PFD, pump and filter closed through a behavioural oscillator, with the charge sweep
pump:
	$(PYTHON) benches/pump.py --corner $(CORNER)

# Static phase error at the PFD's pins with fb from the divide-by-three, for the matched and the named
# reference edges at each corner, outside CI, recorded in the datasheet. About five minutes a corner.
reference-edges:
	for corner in slow typical fast; do $(PYTHON) benches/pump.py --corner $$corner --reference-edges || exit 1; done

# Divider and buffers: the divider bench at one corner (no mismatch in a hand run), and the
# supply current of the whole PLL while disabled
divider:
	$(PYTHON) benches/divider.py --corner $(CORNER)

standby:
	$(PYTHON) -m mazik.standby --corner $(CORNER)

# Block benches used for sizing
blocks:
	$(PYTHON) benches/pump_block.py --corner $(CORNER)
	$(PYTHON) benches/pfd_block.py --corner $(CORNER)
	$(PYTHON) benches/divider_block.py --corner $(CORNER)

# Control logic: Verilator bench, Icarus reset test, lint
logic:
	$(PYTHON) benches/logic.py

reset:
	$(PYTHON) benches/reset.py

lint:
	verilator --lint-only -Wall --top-module mazik_ctrl rtl/*.sv

# Control logic through the OpenROAD flow, timed at the slow and fast library corners
flow:
	$(PYTHON) flow/run.py --work build/flow

# Noise budget sources and supply pushing at one corner, with the phase noise plot
noise:
	$(PYTHON) benches/noise.py --corner $(CORNER) --plot build/plots/phase_noise_$(CORNER).png

# Loop model: the model bench, the oscillator tables in tests/cases, and the sweeps outside sign-off
model:
	$(PYTHON) benches/model.py --corner $(CORNER)

oscillator-tables: extract
	for corner in typical slow fast; do $(PYTHON) -m mazik.model tables --corner $$corner --bank extracted || exit 1; done

cold-start-sweep:
	$(PYTHON) -m mazik.model cold-start-sweep

temperature-ramp:
	$(PYTHON) -m mazik.model temperature-ramp

# Drift of the searched band at park from -40 to 125 C at ss, tt and ff and both supply ends, on the
# extracted bank, outside CI, recorded in doc/corners.md
drift: extract
	$(PYTHON) -m mazik.drift

# Block benches at the corner crossings, by hand and outside CI, recorded in doc/corners.md
crossings:
	$(PYTHON) benches/crossings.py

# Divider bench on a second draw of 20 mismatch seeds at every corner, outside CI, recorded in doc/corners.md.
# signoff sim exits 1 on a missed row, and the run's tables in build/divider-seed-$(DIVIDER_SEED)/spec hold the figures.
DIVIDER_SEED := 31
DIVIDER_JOBS ?= 2

divider-second-draw:
	signoff sim signoff/mazik.toml divider --seed $(DIVIDER_SEED) --corner typical,slow,fast -j $(DIVIDER_JOBS) \
		--out build/divider-seed-$(DIVIDER_SEED)

# Feedback chain with the tank still, outside CI, recorded in the note on the free-running chain: at
# fast, slow_cold and typical the kicked chain and the chain started at full swing, then the chain after
# the CML stage replaced by a drive of 4.4 or 5.2 GHz. One ngspice at a time, about 35 minutes.
divider-free-running:
	for corner in fast slow_cold typical; do \
		$(PYTHON) benches/free_running.py --corner $$corner || exit 1; \
		$(PYTHON) benches/free_running.py --corner $$corner --full-start || exit 1; \
	done
	$(PYTHON) benches/free_running.py --corner fast --drive 5.2e9 0.4 --stop 80e-9
	$(PYTHON) benches/free_running.py --corner fast --drive 4.4e9 0.06 --stop 80e-9
	$(PYTHON) benches/free_running.py --corner typical --drive 4.4e9 0.4 --stop 80e-9
	$(PYTHON) benches/free_running.py --corner slow_cold --drive 4.4e9 0.4 --stop 80e-9

# Datasheet: every bench at its corners into build/sim, then the figures and tables from those runs.
# signoff sim exits 1 on a missed row, so one run's exit status must not stop the others. The collect step
# fails on any run that left no figures or not every row.
DATASHEET_JOBS ?= 2

datasheet-runs: extract
	$(PYTHON) doc/datasheet.py commands | xargs -d '\n' -P $(DATASHEET_JOBS) -I{} sh -c '{} || echo "ended with a missed row or a failure: {}"'

datasheet:
	$(PYTHON) doc/datasheet.py collect
	$(PYTHON) doc/datasheet.py fill

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Drawn bank: the GDS (never committed), its extraction for hand runs, and the layout plot
.PHONY: layout extract layout-plot

layout:
	mkdir -p build/layout
	$(PYTHON) layout/bank.py build/layout/bank.gds

extract: layout
	signoff extract layout/extract.toml mazik_bank
	$(PYTHON) layout/fingers.py build/extracted/mazik_bank.spice build/extracted/mazik_bank_fingers.spice

layout-plot: layout
	$(PYTHON) layout/plot.py --gds build/layout/bank.gds --out doc/bank_layout.png
