PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CORNER ?= tt
RTL := rtl/frisar_lfsr.sv rtl/frisar_sar.sv rtl/frisar_logic.sv
COSIM_TOP := benches/frisar_logic_cosim_tb.sv
VVP := build/cosim/frisar_logic.vvp

.PHONY: all build venv model layout flow render check test signoff levels levels-mean model-check \
        spectra full-scale cross-spectra sim-accuracy sim-accuracy-all clean

all: build levels

# BUILD
build: $(VVP) model cells/cdac.spice benches/front_end.sp layout flow

$(VVP): $(RTL) $(COSIM_TOP) scripts/build_cosim.sh
	sh scripts/build_cosim.sh $@

# REAL-NUMBER MODEL
# Built with Verilator because the long records are 64 x 16384 conversions of 16 clocks each on
# two channels. frisar_logic.sv has a line comment that begins with "Verilator's", which
# Verilator takes for a pragma, so that error is waived.
MODEL_SOURCES := $(RTL) model/frisar_text.sv model/frisar_model.sv model/frisar_model_tb.sv
MODEL := build/model/frisar_model

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build
	verilator --binary --timing --threads 1 -j 2 -Wno-BADVLTPRAGMA -CFLAGS -O2 \
	  --top-module frisar_model_tb --Mdir build/model -o frisar_model $(MODEL_SOURCES) \
	  > build/model.log 2>&1 || { tail -20 build/model.log; exit 1; }

cells/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

# LAYOUT
# One Magic script a drawn block, each writing build/layout/CELL.gds. The generator clamps a device
# it cannot draw and only logs "must be", so such a line fails the build.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := cdac bootstrap_switch comparator_input comparator_latch_input comparator

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -n "must be" build/layout/$*.log || { rm -f $@; echo "generator refused a size in $<"; exit 1; }

# The comparator script draws its latch input pair with the pair's own script
build/layout/comparator.gds: layout/comparator_latch_input.tcl

# OPENROAD FLOW
# The stock flow on frisar_logic, then OpenSTA at the slow and fast corners; the log is build/flow.log
FLOW_REPORTS := build/flow/reports/sky130hd/frisar_logic/base

flow: $(FLOW_REPORTS)/sta_fast.rpt

$(FLOW_REPORTS)/sta_fast.rpt: $(RTL) flow/run_flow.sh flow/config.mk flow/frisar_logic.sdc flow/corner_timing.tcl \
  flow/load_routed.tcl
	mkdir -p build
	sh flow/run_flow.sh > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }

# The PNGs are committed; remake them after a layout change
render: layout
	for cell in $(LAYOUTS); do \
	  $${PYTHON_EXE:-python3} scripts/render_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

benches/front_end.sp: scripts/gen_front_end.py measure/front_end.py | venv
	$(VPY) scripts/gen_front_end.py $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# WHOLE CONVERTER AT ONE CORNER
levels: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/frisar.toml levels --corner $(CORNER)
	@cat build/signoff/frisar.sim.levels/spec/levels/$(CORNER)/levels.txt

# MEAN CODES OF 12 CONVERSIONS A LEVEL
# About 25 CPU minutes a corner, so it stays out of CI; the result lands in build/
levels-mean: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/frisar.toml levels_mean --corner $(CORNER)
	cp build/signoff/frisar.sim.levels_mean/spec/levels_mean/$(CORNER)/levels_mean.txt build/levels_mean_$(CORNER).txt
	cp build/signoff/frisar.sim.levels_mean/spec/levels_mean/$(CORNER)/codes.txt build/levels_codes_$(CORNER).txt
	@cat build/levels_mean_$(CORNER).txt

# MODEL AGAINST THE TRANSISTORS
# The levels_mean bench at tt and ff_hot side by side, about 35 CPU minutes a corner, so it stays out
# of CI. Each corner's mean codes from both land in build/, and the largest difference is printed.
SIM_OUT = build/signoff/frisar.sim.$(1)/spec/$(1)/$(2)

model-check: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim -j 2 signoff/frisar.toml levels_mean --corner tt,ff_hot
	@for corner in tt ff_hot; do \
	  out=$(call SIM_OUT,levels_mean,$$corner); \
	  cp $$out/levels_mean.txt build/levels_mean_$$corner.txt; \
	  cp $$out/levels_model_mean.txt build/levels_model_mean_$$corner.txt; \
	  echo "$$corner: $$(grep -h '^mean_model_difference_lsb' $$out/command.log)"; \
	done

# SPECTRA OF THE MODEL
# The PNGs in doc/ are made by these targets and committed; each names its run in its title
spectra: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/frisar.toml model_spectra --corner $(CORNER)
	@out=$(call SIM_OUT,model_spectra,$(CORNER)); \
	for plot in spectra linearity front_end; do cp $$out/$$plot.png doc/$${plot}_$(CORNER).png; done; \
	grep -E '^(large|small|dither|density)_' $$out/command.log > build/spectra_$(CORNER).txt; \
	cat build/spectra_$(CORNER).txt

# Input at which the first code clips at each locked corner, and the SFDR 0.2 dB below it
full-scale: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim -j 3 signoff/frisar.toml model_full_scale --corner tt,ss_cold,ff_hot
	@for corner in tt ss_cold ff_hot; do \
	  echo "$$corner: $$(grep -hE '^(full_scale_dbfs|near_full_scale_tone_dbfs|near_full_scale_sfdr_dbc) =' $(call SIM_OUT,model_full_scale,$$corner)/command.log | tr '\n' ' ')"; \
	done | tee build/full_scale.txt

cross-spectra: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/frisar.toml model_cross --corner $(CORNER)
	@out=$(call SIM_OUT,model_cross,$(CORNER)); \
	cp $$out/cross_spectra.png doc/cross_spectra_$(CORNER).png; \
	grep '^cross floor' $$out/command.log | tee build/cross_spectra_$(CORNER).txt

# SOLVER SETTINGS AGAINST THE REFERENCE
# front_end, a short converter run and comparator_decision, each with the benches' settings and with
# the reference ones, on the netlists of the models configuration. About 25 CPU minutes a corner, so
# it stays out of CI. Its configuration is outside signoff/, where `make signoff` would run it.
# sim-accuracy-all runs the four corners in one signoff sim, two runs at a time.
ACCURACY := benches/accuracy/sim_accuracy.toml
ACCURACY_BENCHES := front_end_reference converter_settings front_end comparator_decision comparator_decision_converter
ACCURACY_CORNERS := tt ss_cold ff_hot ss_cold_high
ACCURACY_DECKS := build/front_end_reference.sp build/comparator_decision_converter.sp
comma := ,
empty :=
space := $(empty) $(empty)

build/front_end_reference.sp: scripts/gen_front_end.py measure/front_end.py | venv
	$(VPY) scripts/gen_front_end.py --reference $@

build/comparator_decision_converter.sp: scripts/gen_comparator_decision.py benches/comparator_decision.sp \
  benches/converter.py | venv
	$(VPY) scripts/gen_comparator_decision.py $@

# $(1) is the --out folder, $(2) the corners
ACCURACY_SIM = PATH=$(abspath $(VENV))/bin:$$PATH signoff sim -j 2 $(ACCURACY) $(ACCURACY_BENCHES) \
  --corner $(subst $(space),$(comma),$(2)) --out $(1) > $(1).log 2>&1
ACCURACY_SUMMARY = $(VPY) -m measure.solver_accuracy $(1)/spec $(2) build/sim_accuracy_$(2).txt \
  --commit $$(git describe --always --dirty) --sim-status $$sim --sim-log $(1).log

sim-accuracy: build venv $(ACCURACY_DECKS)
	@mkdir -p build/sim_accuracy; sim=0; \
	$(call ACCURACY_SIM,build/sim_accuracy/$(CORNER),$(CORNER)) || sim=$$?; \
	$(call ACCURACY_SUMMARY,build/sim_accuracy/$(CORNER),$(CORNER))

sim-accuracy-all: build venv $(ACCURACY_DECKS)
	@mkdir -p build/sim_accuracy; sim=0; \
	$(call ACCURACY_SIM,build/sim_accuracy/all,$(ACCURACY_CORNERS)) || sim=$$?; \
	status=0; for corner in $(ACCURACY_CORNERS); do \
	  $(call ACCURACY_SUMMARY,build/sim_accuracy/all,$$corner) || status=1; echo; \
	done; exit $$status

# TESTS AND SIGN-OFF
test: build venv
	$(VPY) -m pytest -q

# The configurations run side by side, each logging to build/NAME.signoff.log, and the logs are
# printed in order once all have ended
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build venv
	@rm -f build/*.signoff.rc build/*.signoff.log; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/$$name.signoff.log; \
	  rc=$$(cat build/$$name.signoff.rc 2>/dev/null || echo missing); \
	  echo "exit status $$rc"; echo; \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
