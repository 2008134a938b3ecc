MODEL_DIR ?= model
MODEL_BUILD ?= build/model

.PHONY: model model-build model-check

$(MODEL_DIR)/line.osdi: $(MODEL_DIR)/line.va
	openvaf $< -o $@

$(MODEL_DIR)/divider.vvp: $(MODEL_DIR)/divider.v
	iverilog -o $@ $<

$(MODEL_BUILD)/arete_tick_model.osdi: $(MODEL_DIR)/arete_tick_model.va
	mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@

model-build: $(MODEL_DIR)/line.osdi $(MODEL_DIR)/divider.vvp $(MODEL_BUILD)/arete_tick_model.osdi

model: model-build
	ngspice -b $(MODEL_DIR)/loop_bhv.sp

model-check: model-build
	ngspice -b $(MODEL_DIR)/line_check.sp
	ngspice -b $(MODEL_DIR)/model_check.sp
