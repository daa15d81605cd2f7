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

# the logic's own bench and reset test, for the command bench logic: built and run in the run's
# folder, so that a planted fault in a copy of rtl/ is what they simulate
LOGIC_BENCH_OUT ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(MODEL_BUILD)/logic_bench)

logic-bench:
	mkdir -p $(LOGIC_BENCH_OUT)
	for top in logic_bench_tb logic_reset_tb; do \
	    iverilog -g2012 -s $$top -o $(LOGIC_BENCH_OUT)/$$top.vvp $(LOGIC_CELLS) $(LOGIC_RTL) $(MODEL_SRC) \
	        tb/$$top.sv 2> $(LOGIC_BENCH_OUT)/$$top.iverilog.log \
	        || { grep -v sorry: $(LOGIC_BENCH_OUT)/$$top.iverilog.log; exit 1; }; \
	    vvp -n $(LOGIC_BENCH_OUT)/$$top.vvp > $(LOGIC_BENCH_OUT)/$$top.log \
	        || { tail -n 20 $(LOGIC_BENCH_OUT)/$$top.log; exit 1; }; \
	    grep '^FAIL\|^UNKNOWN' $(LOGIC_BENCH_OUT)/$$top.log || true; \
	done
	sh tb/bench_figures.sh $(LOGIC_BENCH_OUT)/logic_bench_tb.log cases failures
	sh tb/bench_figures.sh $(LOGIC_BENCH_OUT)/logic_reset_tb.log reset_unknowns
