PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp
MODEL := $(addprefix model/,onez_model_params.sv onez_sadc_model.sv onez_mdac_model.sv onez_timing_model.sv onez_adc_model.sv)

.PHONY: all build logic model power records layout extracted convert flow test unit signoff signoff-cells crossings tables clean

all: convert

build: build/onez_seq.vvp logic model build/onez_seq_syn.sp extracted power

build/onez_seq.vvp: rtl/onez_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

logic: build/onez_logic_tb.vvp build/onez_reset_tb.vvp

# the parameter package is compiled first
build/onez_logic_tb.vvp: $(MODEL) rtl/onez_seq.sv benches/logic/onez_logic_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/onez_reset_tb.vvp: rtl/onez_seq.sv benches/logic/onez_reset_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

model: build/onez_model_tone.vvp build/onez_model_residue.vvp

build/onez_model_tone.vvp: $(MODEL) rtl/onez_seq.sv benches/model_tone.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# records too long for CI, on the model with the parameters of a model bench run
PARAMS ?= build/signoff/onez/spec/model/tt/params.txt
records: model
	$(PYTHON) scripts/model_records.py $(PARAMS)

build/onez_model_residue.vvp: model/onez_model_params.sv model/onez_mdac_model.sv benches/model_residue.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/liberty/typ.lib: $(STDCELL_LIB)
	@mkdir -p build/liberty
	cp $< $@

build/onez_seq_syn.json: rtl/onez_seq.sv synth/onez_seq.ys build/liberty/typ.lib
	yosys -q -s synth/onez_seq.ys

build/onez_seq_syn.sp: build/onez_seq_syn.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(STDCELL_SPICE) --top onez_seq --out $@

# the hierarchy with a supply net per block, for the power bench's split by block
POWER_SPLIT := $(addprefix build/power/,onez_adc.sp onez_core.sp onez_stage.sp onez_sadc.sp)
power: $(POWER_SPLIT)

$(POWER_SPLIT) &: scripts/split_supplies.py scripts/merge_fingers.py spice/onez_adc.sp spice/onez_core.sp spice/onez_stage.sp spice/onez_sadc.sp
	$(PYTHON) scripts/split_supplies.py --out build/power

layout:
	$(KLAYOUT_PYTHON) layout/onez_layout.py --out build/gds

# the drawn cells as the main configuration simulates them: magic's extraction with the fingers joined
extracted: layout
	@mkdir -p build/merged
	for cell in onez_isrc onez_mdac onez_zcd; do \
		signoff extract signoff/$$cell.toml $$cell && \
		$(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice --out build/merged/$$cell.spice || exit 1; \
	done

convert: build
	signoff sim signoff/onez.toml convert --corner tt
	@grep -h "^level" build/signoff/onez.sim.convert/spec/convert/tt/command.log

flow:
	$(PYTHON) flow/flow.py

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff: build
	signoff run signoff/onez.toml

signoff-cells: layout
	signoff run signoff/onez_isrc.toml
	signoff run signoff/onez_mdac.toml
	signoff run signoff/onez_zcd.toml

test: unit signoff signoff-cells

CROSSINGS_BENCHES := isrc_dc mdac_transfer cmp_decision zcd_bias tgen_timing
CROSSINGS_CORNERS := ss_hot_low,ff_hot_low,ff_cold_high,sf,fs,tt_wcs,tt_bcs

crossings:
	signoff sim crossings/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j 3 --out build/crossings

tables:
	$(PYTHON) design/gmid.py --out design/tables

clean:
	rm -rf build
