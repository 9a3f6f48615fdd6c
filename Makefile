# HOLSI: testbenches through signoff, product-code tests and generated files
CONFIG := signoff/holsi.toml
ARRAY_CONFIG := signoff/dac_array.toml
CORNER ?= tt
PYTHON_EXE ?= python3
GDS := build/gds/dac_array.gds
BENCHES := trim linearity column ripple step power loop startup whole noise

.PHONY: all main test pytest signoff pending env gds retarget block trim-range $(BENCHES)

all: test

# whole circuit at typical: the injected currents over the code sequence
main: whole

# the drawn DAC array, which every bench simulates as its extraction
gds: $(GDS)

$(GDS): layout/dac_array.py
	$(PYTHON_EXE) layout/dac_array.py

$(BENCHES): $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# benches with no row, outside the sign-off run: retarget settling and the block decks
retarget: $(GDS)
	signoff sim $(CONFIG) retarget --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: $(GDS)
	signoff run $(ARRAY_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# tests, then every check, then the open items; the pending list prints whatever the verdict
test: pytest $(GDS)
	@status=0; signoff run $(ARRAY_CONFIG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# generated benches, staircases and netlists
env:
	python3 tools/gen_bench_env.py
	python3 tools/gen_dac_array.py
	python3 tests/cases/make_staircases.py

# production trim near both ends of its range, IBIAS 13 % low and 17 % high, at the three corners
trim-range: $(GDS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim_range_low --corner $$corner --out build/trim_range/low_$$corner || exit 1; \
	  signoff sim $(CONFIG) trim_range_high --corner $$corner --out build/trim_range/high_$$corner || exit 1; \
	done

# block decks, for example make block DECK=ota_tb CORNER=ss_cold
block: $(GDS)
	signoff sim $(CONFIG) $(DECK) --corner $(CORNER)
