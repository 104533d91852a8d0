# TEMVIS model records: the Verilog-A model's map over temperature, its mismatch yield at tt, and the margin plot.
# Not part of `all`; each writes committed records in doc/ with its generator named in them.
#
#   make model-yield   signoff sim model/mismatch.toml (model/blocks_mm.py: block terms of ln r for the nominal netlist
#                      and 30 fixed-seed samples at tt, 27/0/85 C; about 17 CPU-minutes on 3 cores), then
#                      model/yield.py: doc/model_yield.md, doc/model_yield.csv (the mismatch mean sm, the sigmas,
#                      a 1000-draw classification yield from the model, alone and with the npn's process spread;
#                      the calib samples of CALIB_MM beside the blocks when given)
#   make model-map     model/map.py: the model at ss, tt, ff (model/params.json) and at tt with sm (from
#                      doc/model_yield.csv), 0-100 C at VREF = 1.0 V: doc/model_map.csv, doc/model_map.png
#   make margin-points the transistor-level margin bench (extracted mirror and load) at each corner and its own supply,
#                      0/27/45/65/85 C, into build/plots/margin_CORNER (15 runs, about 10 CPU-minutes on 3 cores)
#   make plots         model/plots.py: doc/margin_vs_temp.png from doc/model_map.csv, with the margin bench's points
#                      from MARGIN_VALUES (default: those of make margin-points that exist; none: model only)
# Each fails when an input is missing (model/params.json, the records of the target before it).
RECORDS_DIR := build/records
BLOCKS_MM_DIR := $(RECORDS_DIR)/blocks_mm
MODEL_PARAMS := model/params.json
MARGIN_PTS_DIR := build/plots
MARGIN_TEMPS := 0,27,45,65,85
MARGIN_VALUES ?= $(wildcard $(foreach c,ss tt ff,$(MARGIN_PTS_DIR)/margin_$(c)/spec/values.csv))

.PHONY: model-yield model-map margin-points plots

# The block mismatch runs. signoff's exit status is kept in the log; model/yield.py then requires every run (the nominal
# netlist and each of the 30 samples) with every figure, so a run that failed fails the target.
$(BLOCKS_MM_DIR)/spec/values.csv: model/blocks_mm.py model/mismatch.toml model/bench.py $(NETLISTS) \
		$(LAYOUT_DIR)/mirror.gds $(TL_GDS)
	@mkdir -p $(RECORDS_DIR)
	@signoff sim model/mismatch.toml blocks -j 3 --out $(BLOCKS_MM_DIR) >$(RECORDS_DIR)/blocks_mm.log 2>&1; \
	  echo "signoff sim exit status $$?" >>$(RECORDS_DIR)/blocks_mm.log; grep -E '^(row|blocks|signoff sim)' $(RECORDS_DIR)/blocks_mm.log
	@test -s $@ || { echo "no values from signoff sim (see $(RECORDS_DIR)/blocks_mm.log)"; exit 1; }

# The whole circuit's spread beside the blocks': the calib bench's mismatch samples at tt, 27 C, 1.2 V (the runs of
# mismatch_reads_typical; `make calib-mm`, about 30 x 350 CPU-s), or CALIB_MM=<a calib run's spec/calib folder>. Without
# one, model/yield.py writes that no calib run was compared; it never types a calib figure in.
CALIB_MM_DIR := $(RECORDS_DIR)/calib_mm
CALIB_MM ?= $(wildcard $(CALIB_MM_DIR)/spec/calib)
.PHONY: calib-mm
calib-mm: netlist $(LAYOUT_DIR)/mirror.gds $(TL_GDS)
	@mkdir -p $(RECORDS_DIR)
	signoff sim signoff/temvis.toml calib --corner tt --at temp=27 --at vdd=1.2 -j 3 --out $(CALIB_MM_DIR) \
	  >$(RECORDS_DIR)/calib_mm.log 2>&1; grep -E '^row' $(RECORDS_DIR)/calib_mm.log

# The yield also draws the npn's process spread (the process specification's window, 3 sigma at its edges) and
# simulates the kit's HBT cards at the window's bias (model/yield.py).
model-yield: $(BLOCKS_MM_DIR)/spec/values.csv model
	@test -s $(MODEL_PARAMS) || { echo "$(MODEL_PARAMS) is missing (make model-params)"; exit 1; }
	python3 model/yield.py --runs $(BLOCKS_MM_DIR)/spec/blocks --params $(MODEL_PARAMS) \
	  --work $(RECORDS_DIR)/yield --md doc/model_yield.md --csv doc/model_yield.csv $(if $(CALIB_MM),--calib $(CALIB_MM))

model-map: model
	@test -s $(MODEL_PARAMS) || { echo "$(MODEL_PARAMS) is missing (make model-params)"; exit 1; }
	@test -s doc/model_yield.csv || { echo "doc/model_yield.csv (the mismatch mean sm) is missing (make model-yield)"; exit 1; }
	python3 model/map.py --params $(MODEL_PARAMS) --yield-csv doc/model_yield.csv --work $(RECORDS_DIR)/map \
	  --csv doc/model_map.csv --png doc/model_map.png

# Each corner at its own supply (ss 1.08, tt 1.2, ff 1.32 V), as the model's map: 5 runs a corner, about 40 s each.
margin-points: netlist $(LAYOUT_DIR)/mirror.gds $(TL_GDS)
	@mkdir -p $(MARGIN_PTS_DIR); status=0; \
	for cv in ss:1.08 tt:1.2 ff:1.32; do c=$${cv%%:*}; v=$${cv##*:}; \
	  signoff sim signoff/temvis.toml margin --corner $$c --samples 0 -j 3 --out $(MARGIN_PTS_DIR)/margin_$$c \
	    --at temp=$(MARGIN_TEMPS) --at vdd=$$v >$(MARGIN_PTS_DIR)/margin_$$c.log 2>&1 || status=1; \
	  grep -E '^row' $(MARGIN_PTS_DIR)/margin_$$c.log; \
	  test -s $(MARGIN_PTS_DIR)/margin_$$c/spec/values.csv || { echo "no values at $$c (see $(MARGIN_PTS_DIR)/margin_$$c.log)"; status=1; }; \
	done; exit $$status

plots:
	@test -s doc/model_map.csv || { echo "doc/model_map.csv is missing (make model-map)"; exit 1; }
	python3 model/plots.py --map doc/model_map.csv --png doc/margin_vs_temp.png $(MARGIN_VALUES)
