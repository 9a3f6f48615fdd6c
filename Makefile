# HOLSI: testbenches through signoff, product-code tests and generated files
CONFIG := signoff/holsi.toml
ARRAY_CONFIG := signoff/dac_array.toml
LEAF_CONFIGS := signoff/pix_mirror.toml signoff/pulser.toml signoff/pix_select.toml
CORNER ?= tt
PYTHON_EXE ?= python3
GDS := build/gds/dac_array.gds build/gds/pix_mirror.gds build/gds/pulser.gds build/gds/pix_select.gds
BENCHES := trim linearity column ripple step power loop startup whole noise

.PHONY: all main test pytest signoff pending env gds retarget block trim-range $(BENCHES)

all: test

# whole circuit at typical: the injected current and charge of every code slot
main: $(GDS)
	signoff sim $(CONFIG) whole --corner tt --out build/main
	python3 tools/print_slots.py build/main/spec/whole/tt/run.log

# the drawn DAC array and pixel leaves, which every bench simulates as their extractions
gds: $(GDS)

build/gds/dac_array.gds: layout/dac_array.py
	$(PYTHON_EXE) layout/dac_array.py

# one run writes the three leaves
build/gds/pulser.gds build/gds/pix_select.gds: build/gds/pix_mirror.gds
build/gds/pix_mirror.gds: layout/pixel.py
	$(PYTHON_EXE) layout/pixel.py

doc/pixel_layout.png: layout/plot_pixel.py build/gds/pix_mirror.gds build/gds/pulser.gds build/gds/pix_select.gds
	python3 layout/plot_pixel.py

$(BENCHES): $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# benches with no row, outside the sign-off run: retarget settling and the block decks
retarget: $(GDS)
	signoff sim $(CONFIG) retarget --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: $(GDS)
	signoff run $(ARRAY_CONFIG)
	for config in $(LEAF_CONFIGS); do signoff run $$config || exit 1; done
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# tests, then every check, then the open items; the pending list prints whatever the verdict
test: pytest $(GDS)
	@status=0; signoff run $(ARRAY_CONFIG) || status=$$?; \
	for config in $(LEAF_CONFIGS); do signoff run $$config || status=$$?; done; \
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

# error model: nominal parameters at each corner from the model bench (make -j3 model-parameters),
# then the records drawn from them with a fixed seed and counts, in build/model_records/records.md
MODEL_RECORDS := build/model_records
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model-parameters model-records $(addprefix model-parameters-,$(MODEL_CORNERS))

model-parameters: $(addprefix model-parameters-,$(MODEL_CORNERS))

$(addprefix model-parameters-,$(MODEL_CORNERS)): model-parameters-%: $(GDS)
	signoff sim $(CONFIG) model --corner $* --samples 0 -j 1 --out $(MODEL_RECORDS)/$*

model-records:
	$(PYTHON_EXE) model/holsi_model.py --records $(MODEL_RECORDS) --samples 1000 --seed 1 \
	  --ibias 0.12 0.15 --pixels 64 > $(MODEL_RECORDS)/records.md
	@cat $(MODEL_RECORDS)/records.md

# controller: the co-simulated RTL and the prelude of the whole bench, then its Icarus benches and flow
CTRL_COSIM := build/ctrl/holsi_ctrl_whole.vvp build/ctrl/whole_serial.inc

.PHONY: ctrl-cosim logic reset flow

ctrl-cosim: $(CTRL_COSIM)

build/ctrl/holsi_ctrl_whole.vvp: rtl/holsi_ctrl.sv rtl/holsi_clock_gate.sv benches/lib/holsi_ctrl_whole.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ benches/lib/holsi_ctrl_whole.sv rtl/holsi_ctrl.sv rtl/holsi_clock_gate.sv

build/ctrl/whole_serial.inc: tools/gen_whole_serial.py rtl/holsi_ctrl.sv
	$(PYTHON_EXE) tools/gen_whole_serial.py --out $@

whole test main: $(CTRL_COSIM)

logic reset flow:
	signoff sim $(CONFIG) $@ --corner tt

# the last pixel's LSB against the column ground drop, at the three corners (no row)
ground-drop: $(GDS)
	signoff sim $(CONFIG) ground_drop --corner tt,ss_cold,ff_hot --out build/ground_drop

# the datasheet's plots, from the last signoff run and make ground-drop
.PHONY: ground-drop plots
plots:
	python3 tools/plot_datasheet.py --spec build/signoff/holsi/spec --extra build/ground_drop/spec

# select chain and column walk: the full versions, outside CI (make chain CORNER=ss_cold),
# the short ones as CI runs them, and the four decks written again from the column's
# geometry and the controller's HOLD_SELECT
.PHONY: chain chain-short column-walk column-walk-short chain-benches

chain chain-short: $(GDS)
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER)

column-walk column-walk-short: $(GDS) $(CTRL_COSIM)
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER)

chain-benches:
	python3 tools/gen_chain_bench.py
	python3 tools/gen_column_walk.py
