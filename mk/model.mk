# Real-number model of the slice array

MODEL_BUILD := build/model
MODEL_RTL := rtl/nictri_decoder.sv model/nictri_model.sv
TONE_SEED ?= 1

MODEL_OUTPUTS := \
	$(MODEL_BUILD)/tone_tb.vvp \
	$(MODEL_BUILD)/logic_tb.vvp \
	$(MODEL_BUILD)/reset_tb.vvp \
	$(MODEL_BUILD)/tone_codes.txt

.PHONY: model model-tone model-logic

all: model

model: $(MODEL_OUTPUTS)

$(MODEL_BUILD):
	mkdir -p $@

# Compile the benches around the model
$(MODEL_BUILD)/tone_tb.vvp: $(MODEL_RTL) model/tone_tb.sv | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tone_tb -o $@ $^

$(MODEL_BUILD)/logic_tb.vvp: $(MODEL_RTL) tests/logic_tb.sv | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -s logic_tb -o $@ $^

$(MODEL_BUILD)/reset_tb.vvp: rtl/nictri_decoder.sv tests/reset_tb.sv | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -s reset_tb -o $@ $^

# Write the dithered tone
$(MODEL_BUILD)/tone_codes.txt: scripts/tone_codes.py | $(MODEL_BUILD)
	$(PYTHON) scripts/tone_codes.py $@ --seed $(TONE_SEED)

# Play the tone on one parameter file and measure its SFDR
model-tone: $(MODEL_BUILD)/tone_tb.vvp $(MODEL_BUILD)/tone_codes.txt
	@test -n "$(PARAMS)" || { echo "model-tone: give PARAMS=FILE, a model parameter file"; exit 1; }
	vvp -n $(MODEL_BUILD)/tone_tb.vvp +params=$(PARAMS) +codes=$(MODEL_BUILD)/tone_codes.txt \
		+record=$(MODEL_BUILD)/tone_$(basename $(notdir $(PARAMS))).txt
	$(PYTHON) scripts/sfdr.py $(MODEL_BUILD)/tone_$(basename $(notdir $(PARAMS))).txt

model-logic:
	$(PYTHON) benches/logic.py --build $(MODEL_BUILD)
