# logic: the co-simulation vvp, the kit-cell netlists, and the Icarus smoke bench

LOGIC_BUILD   := build/logic
LOGIC_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_RTL     := rtl/scout_bias_sequencer.sv rtl/scout_bias_hold.sv rtl/scout_bias_logic.sv
# the kit's own models of the cells that the hold block instantiates
LOGIC_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
                 $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
LOGIC_PORTS   := vdd vss clk rst_n en recal gnt_ref gnt_dac req_ref \
                 pwr boost cal ref_on rst_ramp az samp rampsel outsel rnd done fail \
                 $(addprefix seg_,$(shell seq 0 30)) bin_0 bin_1 bin_2 \
                 $(addprefix gseg_,$(shell seq 0 30)) gbin_0 gbin_1 gbin_2 grnd $(addprefix code_,0 1 2 3 4 5 6 7)

.PHONY: logic logic-smoke

logic: $(LOGIC_BUILD)/scout_bias_logic.vvp $(LOGIC_BUILD)/scout_bias_logic_gates.spice \
       $(LOGIC_BUILD)/scout_bias_logic_gates.v build/cells/arbiter.spice $(LOGIC_BUILD)/scout_bias_hold_routed.spice

# co-simulation view for d_cosim; Icarus says sorry for the timing checks in the kit's models
$(LOGIC_BUILD)/scout_bias_logic.vvp: $(LOGIC_RTL) rtl/scout_bias_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s scout_bias_logic_cosim -o $@ $(LOGIC_CELLS) $^ 2> $(LOGIC_BUILD)/cosim.iverilog.log \
	    || { cat $(LOGIC_BUILD)/cosim.iverilog.log; exit 1; }

# kit cells as blackboxes with the port order of their spice
$(LOGIC_BUILD)/kit_cells.v: rtl/kit_spice.py
	mkdir -p $(@D)
	python3 rtl/kit_spice.py stubs $(LOGIC_STDCELL) $@

# gate-level view: the hold block on vdd, the sequencer on vdd_seq, joined by the header; and the
# same netlist in verilog, for the power bench's switching record
$(LOGIC_BUILD)/scout_bias_logic_gates.spice $(LOGIC_BUILD)/scout_bias_logic_gates.v &: $(LOGIC_RTL) rtl/synth_logic.tcl rtl/kit_spice.py $(LOGIC_BUILD)/kit_cells.v
	LOGIC_BUILD=$(LOGIC_BUILD) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth_logic.log -c rtl/synth_logic.tcl > /dev/null
	python3 rtl/kit_spice.py logic $(LOGIC_STDCELL) $(LOGIC_BUILD)/scout_bias_logic_gates.yosys.sp $@ \
	    $(LOGIC_PORTS) > $(LOGIC_BUILD)/scout_bias_logic_gates.count
	grep ' cells, ' $(LOGIC_BUILD)/scout_bias_logic_gates.count

# the hold block as the stock flow leaves it, clock tree, buffers and tie cell included, with the ports of
# the yosys view; the power bench holds it in hold
HOLD_ROUTED := build/flow/hold/results/ihp-sg13g2/hold/base/6_final.v

$(HOLD_ROUTED): rtl/scout_bias_hold.sv flow/run.sh flow/common.mk flow/hold.mk flow/hold.sdc flow/keep_cells.tcl \
                flow/post_cts.tcl flow/tracks.tcl flow/fastroute.tcl
	flow/run.sh hold > build/flow_hold.log 2>&1 || { tail -n 20 build/flow_hold.log; exit 1; }

# with each routed net's capacitance from the flow's own extraction (the slow corner's, less its 1.1)
$(LOGIC_BUILD)/scout_bias_hold_routed.spice: $(HOLD_ROUTED) flow/hold_spice.ys rtl/kit_spice.py flow/wire_caps.py \
                                             $(LOGIC_BUILD)/kit_cells.v $(LOGIC_BUILD)/scout_bias_logic_gates.spice
	yosys -q -s flow/hold_spice.ys > /dev/null
	python3 rtl/kit_spice.py netlist $(LOGIC_STDCELL) $(LOGIC_BUILD)/scout_bias_hold_routed.yosys.sp \
	    $(LOGIC_BUILD)/scout_bias_hold_routed.cells.spice scout_bias_hold scout_bias_hold_routed \
	    $$(sed -n 's/^\.subckt scout_bias_hold_gates //p' $(LOGIC_BUILD)/scout_bias_logic_gates.spice) \
	    > $(LOGIC_BUILD)/scout_bias_hold_routed.count
	tail -n 1 $(LOGIC_BUILD)/scout_bias_hold_routed.count
	python3 flow/wire_caps.py build/flow/hold/6_final_slow.spef 1.1 $(LOGIC_BUILD)/scout_bias_hold_routed.cells.spice $@

# arbiter, kit-cell instances
build/cells/arbiter.spice: cells/arbiter.sv rtl/synth_arbiter.tcl rtl/kit_spice.py $(LOGIC_BUILD)/kit_cells.v
	mkdir -p $(@D)
	LOGIC_BUILD=$(LOGIC_BUILD) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth_arbiter.log -c rtl/synth_arbiter.tcl > /dev/null
	python3 rtl/kit_spice.py netlist $(LOGIC_STDCELL) $(LOGIC_BUILD)/arbiter.yosys.sp $@ \
	    arbiter arbiter vdd vss req_ref req_dac gnt_ref gnt_dac > $(LOGIC_BUILD)/arbiter.count
	tail -n 1 $(LOGIC_BUILD)/arbiter.count

# self-checking bench with a behavioural stand-in for the ramps
$(LOGIC_BUILD)/scout_bias_logic_tb.vvp: $(LOGIC_RTL) tb/scout_bias_logic_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -s scout_bias_logic_tb -o $@ $(LOGIC_CELLS) $^ 2> $(LOGIC_BUILD)/tb.iverilog.log \
	    || { cat $(LOGIC_BUILD)/tb.iverilog.log; exit 1; }

logic-smoke: $(LOGIC_BUILD)/scout_bias_logic_tb.vvp
	vvp -n $< > $(LOGIC_BUILD)/smoke.log || { cat $(LOGIC_BUILD)/smoke.log; exit 1; }
	cat $(LOGIC_BUILD)/smoke.log
	grep -q '^[0-9]* passed, 0 failed' $(LOGIC_BUILD)/smoke.log
