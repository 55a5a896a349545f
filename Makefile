CONFIG := signoff/cosmo_faraday.toml
PREAMP := signoff/preamp.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
NAME ?= modulator
RANGE ?= 3
IIN ?= 1

.PHONY: run test pytest signoff pending bench comparator layout layout-plot extract crossings behaviour clean

# Converts a DC input of IIN nA on the RANGE nA range with the transistor channel at typical.
run: extract
	$(PYTHON) scripts/run_channel.py --config $(CONFIG) --range-na $(RANGE) --input-na $(IIN)

# Both configurations run whatever the other's verdict; the pending list is printed at the end,
# and the worse exit status is kept.
test: pytest extract
	@status=0; signoff run $(PREAMP) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	signoff run $(PREAMP)
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: extract
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER)

comparator: extract
	signoff sim $(CONFIG) comparator --corner typical,slow,fast

# The preamp GDS is built, never committed; its plot in doc/ is.
layout:
	$(PYTHON) layout/preamp.py build/gds/preamp.gds

# Magic's netlist of the preamp with its parallel fingers joined, which every channel bench simulates
extract: layout
	signoff extract $(PREAMP) preamp
	$(PYTHON) layout/merge_fingers.py build/extracted/preamp.spice build/extracted/preamp_merged.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot_preamp.py build/gds/preamp.gds doc/preamp_layout.png

# The table is written whatever the verdict, and the verdict's exit status is kept.
crossings: layout
	@status=0; signoff run crossings/cosmo_faraday_crossings.toml -j 2 --out build/crossings || status=$$?; \
	$(PYTHON) scripts/crossing_table.py build/crossings --config crossings/cosmo_faraday_crossings.toml --out doc/corner_crossings.rst || status=$$?; \
	exit $$status

# Power-up, range change and overload of the channel at slow and fast, one to four hours a run.
behaviour: extract
	signoff run behaviour/cosmo_faraday_behaviour.toml -j 2 --out build/behaviour

clean:
	rm -rf build spec
