CONFIG := signoff/cosmo_faraday.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= typical
NAME ?= modulator
RUN ?= build/signoff/cosmo_faraday
LOGIC_GDS := build/flow/results/ihp-sg13g2/frontend_logic/base/6_final.gds
RANGE ?= 3
IIN ?= 1

.PHONY: run test pytest signoff pending bench comparator layout layout-plot extract decimator flow datasheet crossings behaviour behaviour-run channel-az model-az clean

# Converts a DC input of IIN nA on the RANGE nA range with the transistor channel at typical.
run: extract
	$(PYTHON) scripts/run_channel.py --config $(CONFIG) --range-na $(RANGE) --input-na $(IIN)

# The drawn blocks' configurations run side by side on one core each, then the channel's on every
# core. They do not overlap, because the preamp's planted fault copies the project with its build
# folder, which the channel's run writes. Each runs whatever the others' verdicts; the pending list
# is printed at the end, and the worst exit status is kept.
test: pytest extract
	@status=0; mkdir -p build/logs; \
	pids=; for block in $(DRAWN); do signoff run signoff/$$block.toml -j 1 > build/logs/$$block.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for block in $(DRAWN); do cat build/logs/$$block.log; done; \
	signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench: extract
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER)

comparator: extract
	signoff sim $(CONFIG) comparator --corner typical,slow,fast

# Drawn blocks. Their GDS is built, never committed; their plots in doc/ are.
DRAWN := preamp nulling bias integrator comparator dac

layout:
	@for block in $(DRAWN); do $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done

# Magic's netlist of each drawn block with its parallel fingers joined, which every channel bench simulates
extract: layout
	@for block in $(DRAWN); do \
	  signoff extract signoff/$$block.toml $$block && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice || exit 1; \
	done

# KLayout pictures of the drawn blocks and the routed decimator, framed for doc/plots by datasheet_plots.py
layout-plot: layout flow
	@for block in $(DRAWN); do $(PYTHON_EXE) layout/plot_layout.py build/gds/$$block.gds build/plots/$${block}_layout.png || exit 1; done
	$(PYTHON_EXE) layout/plot_layout.py $(LOGIC_GDS) build/plots/decimator_layout.png

# The cocotb bench and reset test of the decimator, and its OpenROAD flow, alone
decimator: extract
	signoff sim $(CONFIG) decimator --corner typical

flow:
	bash flow/run.sh

# Converted zero of the whole channel with az = 0 and az = 1 at typical: two 708 us transients side
# by side, with the sequencer's RTL in ngspice. About an hour; not part of CI.
channel-az: extract cosim
	signoff sim $(CONFIG) channel_az channel_zero --corner typical -j 2 --out build/channel_az

# The model's converted zero with az = 0 and az = 1 at typical, its az rest level measured by the
# offset_az deck at the same corner. A few minutes; not part of CI.
model-az: extract
	signoff sim $(CONFIG) model_az --corner typical -j 1 --out build/model_az

# The sequencer's RTL for ngspice's d_cosim (Icarus), which benches/sequencer_cosim.sp loads
.PHONY: cosim
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/az_sequencer.vvp benches/cosim/az_sequencer_cosim.v rtl/az_sequencer.sv

# Datasheet curves and characteristics. The preamp, recovery and sndr benches run again at each
# corner. The channel densities and the table come from a whole signoff run of cosmo_faraday in RUN
# and of the comparator and DAC beside it, which RUN_NAME describes (for example "the clean-clone CI
# of commit abc1234"). Needs matplotlib (requirements-doc.txt).
datasheet: extract layout-plot
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to the run that made $(RUN)"; exit 1; }
	signoff sim $(CONFIG) closed_loop transfer noise sndr preamp_recovery --corner typical,slow,fast --out build/datasheet
	$(PYTHON) scripts/datasheet_plots.py --sim build/datasheet --run $(RUN) --run-name "$(RUN_NAME)" --out doc/plots \
		$(foreach block,$(DRAWN),--block-layout $(block)=build/plots/$(block)_layout.png) --decimator-layout build/plots/decimator_layout.png
	$(PYTHON) scripts/datasheet_table.py $(RUN)/spec/values.csv $(dir $(RUN))comparator/spec/values.csv \
		$(dir $(RUN))dac/spec/values.csv --run "$(RUN_NAME)" --out doc/characteristics.rst

# The table is written whatever the verdict, and the verdict's exit status is kept.
crossings: extract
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
