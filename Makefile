CONFIG := signoff/cosmo_faraday.toml
PYTHON ?= python3
CORNER ?= typical
NAME ?= modulator
RANGE ?= 3
IIN ?= 1

.PHONY: run test pytest signoff pending bench comparator clean

# Converts a DC input of IIN nA on the RANGE nA range with the transistor channel at typical.
run:
	$(PYTHON) scripts/run_channel.py --config $(CONFIG) --range-na $(RANGE) --input-na $(IIN)

# The pending list is printed whatever the verdict, and the verdict's exit status is kept.
test: pytest
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

bench:
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER)

comparator:
	signoff sim $(CONFIG) comparator --corner typical,slow,fast

clean:
	rm -rf build spec
