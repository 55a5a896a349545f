CONFIG := signoff/cosmo_faraday.toml
PREAMP := signoff/preamp.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
NAME ?= modulator
RUN ?= build/signoff/cosmo_faraday
DECIMATOR_GDS := build/flow/results/ihp-sg13g2/sinc2_decimator/base/6_final.gds
RANGE ?= 3
IIN ?= 1

.PHONY: run test pytest signoff pending bench comparator layout layout-plot extract decimator flow datasheet crossings behaviour behaviour-run clean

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

# KLayout pictures of the preamp and the routed decimator, framed for doc/plots by datasheet_plots.py
layout-plot: layout flow
	$(PYTHON_EXE) layout/plot_layout.py build/gds/preamp.gds build/plots/preamp_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(DECIMATOR_GDS) build/plots/decimator_layout.png

# The cocotb bench and reset test of the decimator, and its OpenROAD flow, alone
decimator: extract
	signoff sim $(CONFIG) decimator --corner typical

flow:
	bash flow/run.sh

# Datasheet curves and characteristics. The preamp, recovery and sndr benches run again at each
# corner. The channel densities and the table come from a whole signoff run of cosmo_faraday in RUN,
# which RUN_NAME describes (for example "the clean-clone CI of commit abc1234"). Needs matplotlib
# (requirements-doc.txt).
datasheet: extract layout-plot
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to the run that made $(RUN)"; exit 1; }
	signoff sim $(CONFIG) closed_loop transfer noise sndr preamp_recovery --corner typical,slow,fast --out build/datasheet
	$(PYTHON) scripts/datasheet_plots.py --sim build/datasheet --run $(RUN) --run-name "$(RUN_NAME)" --out doc/plots \
		--preamp-layout build/plots/preamp_layout.png --decimator-layout build/plots/decimator_layout.png
	$(PYTHON) scripts/datasheet_table.py $(RUN)/spec/values.csv --run "$(RUN_NAME)" --out doc/characteristics.rst

# The table is written whatever the verdict, and the verdict's exit status is kept.
crossings: layout
	@status=0; signoff run crossings/cosmo_faraday_crossings.toml -j 2 --out build/crossings || status=$$?; \
	$(PYTHON) scripts/crossing_table.py build/crossings --config crossings/cosmo_faraday_crossings.toml --out doc/corner_crossings.rst || status=$$?; \
	exit $$status

# Power-up, range change and overload of the channel at slow and fast, one to four hours a run.
behaviour: extract
	signoff run behaviour/cosmo_faraday_behaviour.toml -j 2 --out build/behaviour

# One of those runs in its own folder, so that several can run side by side:
# make behaviour-run NAME=overload CORNER=fast
behaviour-run: extract
	signoff sim behaviour/cosmo_faraday_behaviour.toml $(NAME) --corner $(CORNER) -j 1 --out build/behaviour/$(NAME)_$(CORNER)

clean:
	rm -rf build spec
