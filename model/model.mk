# REAL-NUMBER MODEL AND LOGIC BENCH
# Each binary is verilated afresh, so a patched rtl/sar_logic.sv is always picked up.
# The default goal is put back at the end, so that including this file does not
# make its first rule the default of the including Makefile.
MODEL_PREVIOUS_GOAL := $(.DEFAULT_GOAL)
MODEL := build/model
VERILATOR_BINARY := verilator --binary --timing -O2 -j 0 --no-sched-zero-delay

.PHONY: model

model: $(MODEL)/yelcap_sar_model $(MODEL)/logic_bench

$(MODEL)/yelcap_sar_model: model/yelcap_sar_model.sv model/model_tb.sv rtl/sar_logic.sv model/model.mk
	rm -rf $(MODEL)/model_obj $@
	mkdir -p $(MODEL)
	$(VERILATOR_BINARY) --top-module model_tb --Mdir $(MODEL)/model_obj -o yelcap_sar_model \
		model/yelcap_sar_model.sv model/model_tb.sv rtl/sar_logic.sv > $(MODEL)/model_build.log 2>&1 \
		|| (tail -20 $(MODEL)/model_build.log; false)
	cp $(MODEL)/model_obj/yelcap_sar_model $@

$(MODEL)/logic_bench: model/yelcap_sar_model.sv model/logic_bench.sv rtl/sar_logic.sv model/model.mk
	rm -rf $(MODEL)/bench_obj $@
	mkdir -p $(MODEL)
	$(VERILATOR_BINARY) --top-module logic_bench --Mdir $(MODEL)/bench_obj -o logic_bench \
		model/yelcap_sar_model.sv model/logic_bench.sv rtl/sar_logic.sv > $(MODEL)/bench_build.log 2>&1 \
		|| (tail -20 $(MODEL)/bench_build.log; false)
	cp $(MODEL)/bench_obj/logic_bench $@

.DEFAULT_GOAL := $(MODEL_PREVIOUS_GOAL)
