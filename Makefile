IVERILOG      ?= iverilog
PYTHON        ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
BUILD         := build/logic

LOADER_RTL    := rtl/trim_loader.sv
CORNERS       ?= tt,ss_cold,ff_hot
JOBS          ?= 2
COSIM_SOURCES := benches/logic/loader_cosim.sv benches/logic/nvm_model.sv $(LOADER_RTL)

.PHONY: all logic layout extracted picture plots test powerup noise trimmed-full trimmed-mismatch crossed model-sweep signoff clean

all: logic extracted

logic: $(BUILD)/loader_cosim.vvp

# d_cosim drives the first root module it finds, so the top is named here
$(BUILD)/loader_cosim.vvp: $(COSIM_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s loader_cosim -o $@ $(COSIM_SOURCES)

$(BUILD):
	mkdir -p $@

# the drawn core, then Magic's extraction with series stripes and parallel fingers joined
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

extracted: build/layout/core.spice

# the committed picture of the drawn core, and the datasheet's curves from the last sign-off run
picture: build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/core.gds doc/core_layout.png

RUN ?= build/signoff/nitstay
plots: picture
	$(PYTHON) -m nitstay.plots $(RUN) doc/plots

build/layout/core.spice: build/layout/core.gds nitstay/merge.py cells/core.spice cells/bgr_core.spice cells/bgr_amp.spice cells/startup.spice
	signoff extract signoff/core.toml core -D joined=
	$(PYTHON) -m nitstay.merge build/extracted/core.spice cells/core.spice core $@

test: logic
	$(PYTHON) -m pytest -q tests

powerup: logic extracted
	signoff sim signoff/nitstay.toml powerup --corner tt --at vdd=3.3 --at tramp=10e-6

# output noise at every corner; the testbench has no row, so signoff run does not run it
noise: extracted | $(BUILD)
	signoff sim signoff/nitstay.toml noise --corner $(CORNERS) -j 3 --out build/signoff/noise > build/noise.txt; \
		status=$$?; cat build/noise.txt; test $$status -eq 0 -a "$$(grep -c 'total_uv=' build/noise.txt)" -eq 3

# nine temperatures from -40 to 125 C, at each corner in CORNERS
trimmed-full: extracted | $(BUILD)
	signoff sim signoff/nitstay.toml trimmed --corner $(CORNERS) --at temperatures=9 -j $(JOBS) \
		--out build/signoff/trimmed_full > build/trimmed_full.txt; status=$$?; cat build/trimmed_full.txt; exit $$status

# 30 mismatch samples at tt, each trimmed at 27 C and 3.3 V, then -40, 27 and 125 C at 1.8, 3.3 and 5.5 V
trimmed-mismatch: extracted | $(BUILD)
	signoff sim signoff/nitstay.toml trimmed --corner tt --samples 30 --at temperatures=3 -j $(JOBS) \
		--out build/signoff/trimmed_mismatch > build/trimmed_mismatch.log; status=$$?; cat build/trimmed_mismatch.log; \
		$(PYTHON) -m nitstay.mismatch build/signoff/trimmed_mismatch/spec/trimmed > build/trimmed_mismatch.txt; \
		summary=$$?; cat build/trimmed_mismatch.txt; test $$status -eq 0 -a $$summary -eq 0

# each block's shortest testbenches at the crossed corners of corners/crossed.toml, nominal only
CROSSED := ss_cold_high_supply ff_hot_low_supply sf_cold fs_cold sf_hot fs_hot ss_cold_low_passives ff_hot_high_passives
crossed: logic extracted | $(BUILD)
	status=0; for corner in $(CROSSED); do \
		signoff sim corners/crossed.toml line startup loop por trim --corner $$corner --samples 0 -j $(JOBS) \
			--out build/signoff/crossed_$$corner || status=1; \
	done > build/crossed.txt; cat build/crossed.txt; exit $$status

# the real-number model alone with its typical-corner defaults: every code over supply and temperature
model-sweep: | $(BUILD)
	$(PYTHON) -m nitstay.model_sweep > build/model_sweep.txt; status=$$?; cat build/model_sweep.txt; exit $$status

signoff: logic extracted
	signoff run signoff/core.toml
	signoff run signoff/nitstay.toml

clean:
	rm -rf build
