# TEMVIS model of ln r (model/temvis_lnr.va), compiled with OpenVAF for ngspice's OSDI.
#
#   make model          build/model/temvis_lnr.osdi (the model bench, model/bench.py, loads it)
MODEL_OSDI := build/model/temvis_lnr.osdi

.PHONY: model
all: model
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/temvis_lnr.va
	@mkdir -p build/model
	@openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# The fitted parameters for the model's other users (the logic bench's sensor model, the map, the yield):
#   make model-params   the model bench at each corner (signoff sim, one run at 0 C each; the fit itself is made at
#                       27, 45 and 65 C whatever the run's temperature), then model/params.py writes
#                       model/params.json and model/temvis_params.svh (both committed, both say they are generated)
MODEL_FIT_DIR := build/model/fit
.PHONY: model-params
model-params: model netlist
	@rm -rf $(MODEL_FIT_DIR); mkdir -p $(MODEL_FIT_DIR); status=0; \
	for c in ss tt ff; do \
	  signoff sim signoff/temvis.toml model --corner $$c --at temp=0 --samples 0 -j 1 --out $(MODEL_FIT_DIR)/$$c \
	    >$(MODEL_FIT_DIR)/$$c.log 2>&1 & \
	done; wait; \
	for c in ss tt ff; do grep -E '^model ' $(MODEL_FIT_DIR)/$$c.log; \
	  [ -s $(MODEL_FIT_DIR)/$$c/spec/model/$${c}_temp_0.0/params.json ] || { echo "no fit at $$c (see $(MODEL_FIT_DIR)/$$c.log)"; status=1; }; done; \
	[ $$status -eq 0 ] && python3 model/params.py model $(foreach c,ss tt ff,$(c)=$(MODEL_FIT_DIR)/$(c)/spec/model/$(c)_temp_0.0/params.json)
