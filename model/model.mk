# Bulseg real-number models, binary and ternary: function tests and energy sweep

MODEL_BUILD := build/model
MODEL_SOURCE := model/bulseg_model.sv model/bulseg.sv
MODEL_TERNARY_SOURCE := model/bulseg_model.sv model/bulseg_ternary.sv
MODEL_IVERILOG := iverilog -g2012 -Wall

.PHONY: model-test model-sweep

$(MODEL_BUILD)/model_function.vvp: tb/model_function_tb.sv $(MODEL_SOURCE)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -o $@ $^

$(MODEL_BUILD)/model_ternary_function.vvp: tb/model_ternary_function_tb.sv tb/model_function_tb.sv $(MODEL_TERNARY_SOURCE)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -o $@ $^

$(MODEL_BUILD)/model_sweep.vvp: tb/model_sweep_tb.sv $(MODEL_SOURCE)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -o $@ $^

$(MODEL_BUILD)/bist_model.vvp: tb/bist_model_tb.sv rtl/bist.sv $(MODEL_SOURCE)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_IVERILOG) -o $@ $^

# vvp exits 1 on the bench's $fatal
model-test: $(MODEL_BUILD)/model_function.vvp $(MODEL_BUILD)/model_ternary_function.vvp
	vvp -N $(MODEL_BUILD)/model_function.vvp +bulseg_params=tests/cases/model_params.txt \
	    +table=tests/cases/model_function.txt \
	    > $(MODEL_BUILD)/model_function.log 2>&1; status=$$?; cat $(MODEL_BUILD)/model_function.log; exit $$status
	vvp -N $(MODEL_BUILD)/model_ternary_function.vvp +bulseg_ternary_params=tests/cases/model_ternary_params.txt \
	    +table=tests/cases/model_ternary_function.txt \
	    > $(MODEL_BUILD)/model_ternary_function.log 2>&1; status=$$?; cat $(MODEL_BUILD)/model_ternary_function.log; exit $$status

# outside CI; SEED and SEARCHES are optional
model-sweep: $(MODEL_BUILD)/model_sweep.vvp $(MODEL_BUILD)/bist_model.vvp
	@test -n "$(MODEL_PARAMS)" || { echo "model-sweep: set MODEL_PARAMS to a model parameter file"; exit 1; }
	@test -f "$(MODEL_PARAMS)" || { echo "model-sweep: no parameter file $(MODEL_PARAMS)"; exit 1; }
	vvp -N $< +bulseg_params=$(MODEL_PARAMS) $(if $(SEED),+seed=$(SEED)) $(if $(SEARCHES),+searches=$(SEARCHES)) \
	    > $(MODEL_BUILD)/model_sweep.log 2>&1; status=$$?; cat $(MODEL_BUILD)/model_sweep.log; exit $$status
	vvp -N $(MODEL_BUILD)/bist_model.vvp +bulseg_params=$(MODEL_PARAMS) \
	    > $(MODEL_BUILD)/bist_model.log 2>&1; status=$$?; cat $(MODEL_BUILD)/bist_model.log; exit $$status
