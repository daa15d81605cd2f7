# real-number model: the one-calibration bench, and the logic's own bench and reset test around it
# (after rtl/logic.mk, whose LOGIC_RTL and LOGIC_CELLS it uses)

MODEL_BUILD := build/model
MODEL_SRC   := model/scout_bias_model.sv

.PHONY: model-vvp logic-bench

model-vvp: $(MODEL_BUILD)/model_calibrate.vvp

# Icarus says sorry for the timing checks in the kit's models, so its messages go to a log
$(MODEL_BUILD)/model_calibrate.vvp: $(LOGIC_RTL) $(MODEL_SRC) tb/model_calibrate_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s model_calibrate_tb -o $@ $(LOGIC_CELLS) $^ 2> $(MODEL_BUILD)/model_calibrate.iverilog.log \
	    || { grep -v sorry: $(MODEL_BUILD)/model_calibrate.iverilog.log; exit 1; }
