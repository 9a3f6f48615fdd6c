# HOLSI: testbenches through signoff, product-code tests and generated files
CONFIG := signoff/holsi.toml
CORNER ?= tt
BENCHES := trim linearity column ripple step power loop startup whole noise

.PHONY: all main test pytest signoff pending env retarget block $(BENCHES)

all: test

# whole circuit at typical: the injected currents over the code sequence
main: whole

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# settling after CODE, GAIN, TRIM and SEL changes, outside the sign-off run
retarget:
	python3 tools/run_deck.py benches/retarget.sp --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# tests, then every check, then the open items; the pending list prints whatever the verdict
test: pytest
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# generated benches, staircases and netlists
env:
	python3 tools/gen_bench_env.py
	python3 tools/gen_dac_array.py
	python3 tests/cases/make_staircases.py

# block-level decks, for example make block DECK=ota_tb CORNER=ss_cold
block:
	python3 tools/run_deck.py benches/blocks/$(DECK).sp --corner $(CORNER)
