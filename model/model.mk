MODEL_DIR ?= model

.PHONY: model model-build model-check

$(MODEL_DIR)/line.osdi: $(MODEL_DIR)/line.va
	openvaf $< -o $@

$(MODEL_DIR)/divider.vvp: $(MODEL_DIR)/divider.v
	iverilog -o $@ $<

model-build: $(MODEL_DIR)/line.osdi $(MODEL_DIR)/divider.vvp

model: model-build
	ngspice -b $(MODEL_DIR)/loop_bhv.sp

model-check: $(MODEL_DIR)/line.osdi
	ngspice -b $(MODEL_DIR)/line_check.sp
