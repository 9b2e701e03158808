PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bairo.toml

.PHONY: all setup signoff test datasheet model-schematic sim convergence crossings coil-srf-low package-long \
  noise-breakdown budgets switch-cost powerdown-crossings wideband board-via noise-minimum turnon-convergence records records-transistor \
  bond-length loss-elements match-tune s11-gate-coil s11-source-coil s11-load-coil clean

all: setup

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet numpy scikit-rf pytest matplotlib
	$(PYTHON) -m pip install --quiet -e .
	mkdir -p build && touch $@

signoff: setup layout
	$(SIGNOFF) run signoff/bairo_core.toml
	$(SIGNOFF) run signoff/bairo_match.toml
	$(SIGNOFF) run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

# plots in doc/figures and the table of rows in doc/datasheet_rows.rst, from one sign-off run
RUN_DIR ?= build/signoff/bairo
datasheet: setup $(RUN_DIR)/spec/values.csv
	env PYTHONPATH=python $(PYTHON) -m bairo.datasheet $(RUN_DIR)

build/signoff/bairo/spec/values.csv:
	$(MAKE) signoff

# one bench at one corner while designing: make sim BENCH=sparam CORNER=tt
BENCH ?= sparam
CORNER ?= tt
sim: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# RECORDED RUNS

# trap against gear and against half the step, every transient figure, with .ac beside it; the corners side by side
CONVERGENCE_CORNERS ?= tt slow_cold
CONVERGENCE_RUN = $(SIGNOFF) sim $(CONFIG) compression function supply --samples 0 -j 3
convergence: setup
	rm -rf build/convergence
	for corner in $(CONVERGENCE_CORNERS); do \
	  ( $(SIGNOFF) sim $(CONFIG) sparam --corner $$corner --samples 0 --out build/convergence/$$corner/ac; \
	  $(CONVERGENCE_RUN) --corner $$corner --at tran_gear=0 --at tran_half=0 --out build/convergence/$$corner/trap; \
	  $(CONVERGENCE_RUN) --corner $$corner --at tran_gear=1 --at tran_half=0 --out build/convergence/$$corner/gear; \
	  $(CONVERGENCE_RUN) --corner $$corner --at tran_gear=0 --at tran_half=1 --out build/convergence/$$corner/half ) & \
	done; wait
	env PYTHONPATH=python $(PYTHON) -m bairo.convergence build/convergence $(CONVERGENCE_CORNERS) | tee build/convergence/table.md

# the turnon and powerdown benches with trap, gear and half the step, at tt and slow_cold
turnon-convergence: setup layout
	$(SIGNOFF) sim $(CONFIG) turnon powerdown --corner tt,slow_cold --samples 0 -j 2 \
	  --at tran_gear=0 --at tran_half=0 --out build/turnon-convergence/trap
	$(SIGNOFF) sim $(CONFIG) turnon powerdown --corner tt,slow_cold --samples 0 -j 2 \
	  --at tran_gear=1 --at tran_half=0 --out build/turnon-convergence/gear
	$(SIGNOFF) sim $(CONFIG) turnon powerdown --corner tt,slow_cold --samples 0 -j 2 \
	  --at tran_gear=0 --at tran_half=1 --out build/turnon-convergence/half

# each block's shortest benches at the crossings, outside CI
CROSSINGS = ss_fast_passives_cold,ff_slow_passives_hot,tt_res_high_cap_low,tt_res_low_cap_high,ss_res_high_cap_low_cold
crossings: setup
	$(SIGNOFF) sim records/crossings.toml sparam noise supply function --corner $(CROSSINGS) \
	  --samples 0 -j 4 --out build/crossings
	cat build/crossings/spec/table.md

# gate coil self-resonance 20% below typical, stability and S11 rows
coil-srf-low: setup
	$(SIGNOFF) sim $(CONFIG) sparam --samples 0 -j 2 --at srf_scale=0.8 --out build/signoff/coil-srf-low

# 0.2 nH of board via under the paddle, under rfgnd, and under both. A missed aim makes signoff exit with 1,
# so each run goes on and the tables show what was met.
board-via: setup layout
	-$(SIGNOFF) sim $(CONFIG) sparam --samples 0 -j 2 --at via_paddle=0.2n --at via_rfgnd=0.1n --out build/board-via/paddle
	-$(SIGNOFF) sim $(CONFIG) sparam --samples 0 -j 2 --at via_paddle=0 --at via_rfgnd=0.2n --out build/board-via/rfgnd
	-$(SIGNOFF) sim $(CONFIG) sparam --samples 0 -j 2 --at via_paddle=0.2n --at via_rfgnd=0.2n --out build/board-via/both
	cat build/board-via/*/spec/table.md

# noise minimum against the gate coil and Cex, at tt and slow_hot on the extracted core
noise-minimum: setup
	bash records/noise_minimum.sh

# every bond wire 50% longer
package-long: setup
	$(SIGNOFF) sim $(CONFIG) sparam noise --samples 0 -j 2 --at bond_scale=1.5 --out build/signoff/package-long

# every bond 10 to 40% longer, for the longest bonds that hold the stability rows
bond-length: setup
	-$(SIGNOFF) sim $(CONFIG) sparam --samples 0 -j 2 --at bond_scale=1.1,1.2,1.3,1.4 --out build/bond-length
	env PYTHONPATH=python $(PYTHON) -m bairo.sweeps build/bond-length/spec/values.csv \
	  hg_stability_k,lg_stability_k,wide_hg_k,wide_lg_k,hg_s11,lg_s11 | tee build/bond-length/table.rst

# stability rows swept to 30 GHz, at the corners and the crossings
wideband: setup
	$(SIGNOFF) sim records/crossings.toml sparam --samples 0 -j 4 --at sweep_wide=1 \
	  --corner tt,slow_cold,slow_hot,fast_cold,$(CROSSINGS) --out build/wideband

# noise figure and the share of each contributor at the noisiest corner
noise-breakdown: setup
	$(SIGNOFF) sim records/schematic.toml noise_breakdown --schematic --corner slow_hot --samples 0 \
	  --out build/noise-breakdown

# sparam and noise at every corner, as drawn and with each loss element removed or resized, on the schematic and
# the extracted netlists, with the nominal bonds and 50% longer ones
loss-elements: setup
	bash records/loss_elements.sh

# sparam and noise at every corner on the extracted core and match, with S22, as the match's retune is judged.
# A missed aim makes signoff exit with 1, so the table is made anyway and fails on any figure that is missing.
match-tune: setup layout
	-$(SIGNOFF) sim $(CONFIG) sparam noise --samples 0 -j 2 --out build/final
	env PYTHONPATH=python $(PYTHON) -m bairo.loss summary build/final

# The three attempts at the band S11 aims on the frozen design, each swept on the extracted core and match at
# every corner and written to its own record with the worst figure of each row over the corners. A missed row
# makes signoff exit with 1, so the table is made anyway and fails on any figure that is missing.
S11_ROWS = aim_band_hg_s11,aim_band_lg_s11,aim_hg_nf,aim_hg_s21,wide_hg_k,hg_stability_k
S11_RUN = $(SIGNOFF) sim $(CONFIG) sparam noise --samples 0 -j 4
define s11_record
	printf '%s\n%s\n\n%s\n\n' "$(1)" "$$(echo "$(1)" | sed 's/./=/g')" \
	  "Generated by make $(2) from build/s11/$(2)/spec/values.csv: worst of each row over the four corners." > $(3)
	env PYTHONPATH=python $(PYTHON) -m bairo.sweeps build/s11/$(2)/spec/values.csv $(S11_ROWS) >> $(3)
endef

# gate coil from 5.6 to 8.0 nH
s11-gate-coil: setup layout
	-$(S11_RUN) --at lg_scale=0.82,0.88,0.94,1,1.06,1.12,1.18 --out build/s11/s11-gate-coil
	$(call s11_record,Band S11 against the gate coil,s11-gate-coil,doc/records_s11_gate_coil.rst)

# board source coil from 0.4 to 1.2 nH, the gate coil 6.8 to 7.2 nH
s11-source-coil: setup layout
	-$(S11_RUN) --at ls_scale=0.67,1,1.17,1.33,1.67,2 --at lg_scale=1,1.03,1.06 --out build/s11/s11-source-coil
	$(call s11_record,Band S11 against the source coil,s11-source-coil,doc/records_s11_source_coil.rst)

# load coil 10% either side, which moves S11 through the stage's reverse path
s11-load-coil: setup layout
	-$(S11_RUN) --at ld_scale=0.9,0.95,1,1.05,1.1 --out build/s11/s11-load-coil
	$(call s11_record,Band S11 against the load coil,s11-load-coil,doc/records_s11_load_coil.rst)

# the model bench on the schematic core, beside the extracted one that CI runs
model-schematic: setup
	$(SIGNOFF) sim $(CONFIG) model --schematic --samples 0 -j 4 --out build/model-schematic

# headroom, M1 swing and g3 ground on the schematic, from device probes
budgets: setup
	$(SIGNOFF) sim records/schematic.toml budgets --schematic --samples 0 -j 4 --out build/budgets

# power-down currents, isolation, vcas/vdd and M1's Vds at the corners and the crossings
powerdown-crossings: setup layout
	$(SIGNOFF) sim records/crossings.toml powerdown --corner tt,slow_cold,slow_hot,fast_cold,$(CROSSINGS) \
	  --samples 0 -j 2 --out build/powerdown-crossings

# high-gain S21 and noise figure at tt with and without the power-down devices, on the schematic
switch-cost: setup
	bash records/switch_cost.sh tt

# two-tone and blocker records on the model at every corner, run alone for its -j 4
records: setup layout
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 4 --out build/records/model
	env PYTHONPATH=python $(PYTHON) -m bairo.records model build/records/model

# blocker desense and two-tone IIP3 on the transistors at tt in low gain, beside the model: trap, gear,
# half the step and reltol 1e-6, about 45 minutes
TRANSISTOR_RUN = $(SIGNOFF) sim records/transistor_checks.toml desense two_tone --corner tt --samples 0 -j 2
records-transistor: setup layout
	rm -rf build/records/transistor
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/records/transistor/model
	$(TRANSISTOR_RUN) --at tran_gear=0 --at tran_half=0 --at tran_tight=0 --out build/records/transistor/trap
	$(TRANSISTOR_RUN) --at tran_gear=1 --at tran_half=0 --at tran_tight=0 --out build/records/transistor/gear
	$(TRANSISTOR_RUN) --at tran_gear=0 --at tran_half=1 --at tran_tight=0 --out build/records/transistor/half
	$(TRANSISTOR_RUN) --at tran_gear=0 --at tran_half=0 --at tran_tight=1 --out build/records/transistor/tight
	env PYTHONPATH=python $(PYTHON) -m bairo.records transistor build/records/transistor

clean:
	rm -rf build

# LAYOUT
PYTHON_EXE ?= python3
LAYOUT := build/layout

.PHONY: layout layout-png layout-report junction junction-effect antenna em

layout: $(LAYOUT)/bairo_core.gds $(LAYOUT)/bairo_match.gds

$(LAYOUT)/devices/done: layout/bairo_core.py layout/devices.tcl
	$(PYTHON_EXE) layout/bairo_core.py devices $(LAYOUT)/devices
	touch $@

$(LAYOUT)/bairo_core.gds: $(LAYOUT)/devices/done layout/bairo_core.py
	$(PYTHON_EXE) layout/bairo_core.py $(LAYOUT)/devices $@

# the match's devices follow its schematic
$(LAYOUT)/match_devices/done: layout/bairo_match.py layout/devices.tcl spice/bairo_match.spice
	$(PYTHON_EXE) layout/bairo_match.py devices $(LAYOUT)/match_devices
	touch $@

$(LAYOUT)/bairo_match.gds: $(LAYOUT)/match_devices/done layout/bairo_match.py layout/bairo_core.py
	$(PYTHON_EXE) layout/bairo_match.py $(LAYOUT)/match_devices $@

# layout/bairo_core.png and layout/bairo_match.png are generated here and committed
layout-png: layout
	$(PYTHON_EXE) layout/bairo_core.py png $(LAYOUT)/bairo_core.gds layout/bairo_core.png
	$(PYTHON_EXE) layout/bairo_match.py png $(LAYOUT)/bairo_match.gds layout/bairo_match.png

# capacitance on src and x, the well junctions as drawn, and the match's wiring capacitance
layout-report: layout
	$(SIGNOFF) extract signoff/bairo_core.toml
	$(PYTHON_EXE) layout/bairo_core.py report $(LAYOUT)/bairo_core.gds build/extracted/bairo_core.spice
	$(SIGNOFF) extract signoff/bairo_match.toml
	$(PYTHON_EXE) layout/bairo_match.py report build/extracted/bairo_match.spice

# kit junction of each drawn well at its high-gain bias, at tt
junction: setup layout
	$(SIGNOFF) sim records/junction.toml junction --corner tt --samples 0 --out build/junction

# S21, K and noise figure at tt with the well junctions that the extraction leaves out
junction-effect: setup layout
	bash records/junction_effect.sh tt

# Magic's antenna check on the drawn cells, once it has caught the made-up case in tests/cases/antenna
antenna: setup layout
	mkdir -p build/antenna
	$(PYTHON_EXE) tests/cases/antenna/antenna_case.py build/antenna/antenna_case.gds
	env PYTHONPATH=python $(PYTHON) -m bairo.antenna --case build/antenna/antenna_case.gds antenna_case \
	  --cell $(LAYOUT)/bairo_core.gds bairo_core --cell $(LAYOUT)/bairo_match.gds bairo_match

# current density of the drawn core against the kit's DC limits, once it has failed the made-up case in
# tests/cases/em. The match is left out: C1 blocks the drain's DC, and its resistors only join rfout, C2 and
# rfgnd, which all sit at ground.
EM_CORNERS = tt,slow_cold,slow_hot,fast_cold
em: setup layout
	rm -rf build/em
	mkdir -p build/em
	$(PYTHON_EXE) tests/cases/em/em_case.py build/em/em_case.gds
	$(SIGNOFF) sim records/em.toml em --schematic --corner $(EM_CORNERS) --samples 0 -j 2 --out build/em/op
	env PYTHONPATH=python $(PYTHON_EXE) -m bairo.em --case build/em/em_case.gds build/em/em_case.em.json \
	  --cell $(LAYOUT)/bairo_core.gds $(LAYOUT)/bairo_core.em.json --op build/em/op/spec/em --corners $(EM_CORNERS)
