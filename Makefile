# nuthatch-driver

PYTHON ?= python3
CONFIG := signoff/nuthatch.toml
RUNS := build/runs
DECK := $(PYTHON) -m nuthatch.rundeck
export TMPDIR ?= /tmp
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: deps test lane signoff results plots dr clean

# Install Python packages once
build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: build/deps.stamp

# Layout
LAYOUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-clean

layout: $(LAYOUT)/nh_outstage.gds

# Start from an empty folder, because Magic would load a stale cell of the same name.
$(LAYOUT)/nh_outstage.gds $(LAYOUT)/nh_outstage.mag &: $(wildcard layout/*.tcl) spice/nh_outstage.spice
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/nh_outstage.tcl < /dev/null
	test -s $(LAYOUT)/nh_outstage.gds

layout-clean:
	rm -rf $(LAYOUT)

# Extraction that the lane's benches simulate
# Magic's netlist of the stage, with each set of parallel fingers folded into one device
EXTRACTED := build/extracted/nh_outstage_folded.spice
.PHONY: extract

extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT)/nh_outstage.gds nuthatch/fold.py
	signoff extract signoff/nh_outstage.toml nh_outstage -D folded=""
	$(PYTHON) -m nuthatch.fold build/extracted/nh_outstage.spice $@

# Run the unit tests
test: deps
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

# Run the transistor lane at the typical corner, following the bench's log
LANE_RUN := build/signoff/nuthatch.sim.lane/spec/lane/tt
lane: deps extract
	@rm -f $(LANE_RUN)/command.log build/lane.out
	@echo "lane: signoff sim $(CONFIG) lane --corner tt, progress from $(LANE_RUN)/command.log"
	@signoff sim $(CONFIG) lane --corner tt > build/lane.out 2>&1 & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LANE_RUN)/command.log 2>/dev/null; \
	wait $$sim; status=$$?; \
	echo "lane: bench figures"; \
	grep -E '^[a-z_0-9]+ = ' $(LANE_RUN)/command.log || echo "lane: the bench printed no figures"; \
	echo "lane: signoff sim"; cat build/lane.out; \
	exit $$status

# Run the whole sign-off
signoff: deps extract
	signoff run $(CONFIG)

# Release bars on each configuration, printed into doc/runs
RELEASE_CONFIGS ?= signoff/nh_outstage.toml signoff/nuthatch.toml
.PHONY: release

release: deps extract train
	@for config in $(RELEASE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "release: signoff run $$config --release into doc/runs/release_$$name.txt"; \
	  { echo "$$name: signoff run $$config --release on $$(git rev-parse --short HEAD), made by \`make release\`"; \
	    echo; signoff run $$config --release; } > doc/runs/release_$$name.txt 2>&1; \
	  tail -n 1 doc/runs/release_$$name.txt; \
	done

# Copy the last sign-off run's values into the README
results: deps
	$(PYTHON) -m nuthatch.results

# Draw the committed plots; the eyes need a finished sign-off run
plots: deps
	$(PYTHON) -m nuthatch.channel plot doc/plots/channel_loss.png
	$(PYTHON) -m nuthatch.plots eye build/signoff/nuthatch/spec/lane/tt doc/plots/eye_tt.png \
	  --title "far-end eye at tt, extracted output stage, signoff run"
	$(PYTHON) -m nuthatch.model plot build/signoff/nuthatch/spec/model/tt doc/plots/model_eye_tt.png \
	  --vdd 1.8 --title "model eye at tt, 14 dB, linear split, pulses with the extracted output stage, signoff run"

# Datasheet table and bathtub from one sign-off run, both configurations' folders under RUN
RUN ?= build/signoff
.PHONY: datasheet

datasheet: deps
	$(PYTHON) -m nuthatch.datasheet table --run $(RUN)
	$(PYTHON) -m nuthatch.datasheet bathtub --run $(RUN)

clean:
	rm -rf build

# Design review runs, recorded in doc/runs
RECORD := $(PYTHON) -m nuthatch.record
SLICE_CELLS := nh_ffe_latch,nh_slice_sel,nh_mux2,nh_predrv
CLOCK_CELLS := nh_ckbuf_hr,nh_ckbuf_5ph,nh_mux5
ZCAL_CELLS := nh_pad,nh_ibias,nh_zcal_ref,nh_zcal_replica,nh_zcal_amp_n,nh_zcal_amp_p,nh_zcal_window
AMP_CELLS := nh_ibias,nh_zcal_amp_n,nh_zcal_amp_p
RECORDS := dr1 slice dr2 dr3 dr4 range-step dr5 dr6-amp dr6-loop zcal cal-settle clock-buffers \
	mux5 mux5-window

.PHONY: dr $(RECORDS)

dr: $(RECORDS)

dr1: deps
	$(RECORD) dr1_cursor_timing benches/dr/dr1_cursor_timing.sp ss ss@-40 ff --cells $(SLICE_CELLS) --target dr1

slice: deps
	$(RECORD) slice_prbs benches/dr/h3_slice_prbs.sp tt ss ff --cells $(SLICE_CELLS) --target slice

dr2: deps
	$(RECORD) dr2_shunt_leg benches/dr/dr2_shunt_leg.sp ss ss@-40 ff --cells nh_outstage --target dr2

dr3: deps
	$(RECORD) dr3_leg_linearity benches/dr/dr3_leg_linearity.sp tt ss ff --cells nh_outstage --target dr3

dr4: deps
	$(RECORD) dr4_all_shunt benches/dr/dr4_all_shunt.sp ss ff --cells nh_outstage,nh_pad --target dr4

range-step: deps
	$(RECORD) range_step benches/dr/range_step.sp ss@-40 ff --cells nh_outstage --target range-step

dr5: deps
	$(RECORD) dr5_rcal benches/dr/dr5_rcal.sp tt ss ff --cells $(ZCAL_CELLS) --target dr5

dr6-amp: deps
	$(RECORD) dr6_amp_input benches/dr/dr6_amp_input.sp ss@-40 ff@125 --cells $(AMP_CELLS) --target dr6-amp

dr6-loop: deps
	$(RECORD) dr6_loop_gain benches/dr/dr6_loop_gain.sp ss ff --cells $(ZCAL_CELLS) --target dr6-loop

zcal: deps
	$(RECORD) zcal benches/zcal.sp tt ss ff --cells $(ZCAL_CELLS) --target zcal

cal-settle: deps
	$(RECORD) cal_settle benches/zcal_settle.sp tt ss ff ss@-40 ff@125 --cells $(ZCAL_CELLS) --target cal-settle

clock-buffers: deps
	$(RECORD) clock_buffers benches/dr/h4_ckbuf_hr.sp tt ss ff --cells nh_ckbuf_hr --target clock-buffers

mux5: deps
	$(RECORD) mux5_timing benches/dr/h4_mux5.sp tt ss ff --cells $(CLOCK_CELLS) --target mux5

mux5-window: deps
	$(RECORD) mux5_window benches/dr/h4_mux5_window.sp tt ss ff --cells $(CLOCK_CELLS) --target mux5-window

# Output stage de-emphasis and range headroom, recorded in doc/runs
.PHONY: stage-deemph range-headroom

stage-deemph: deps
	$(RECORD) stage_deemph benches/dr/h1_stage_deemph.sp ss --cells nh_outstage,nh_pad,nh_predrv --target stage-deemph

# De-emphasis attempts on the output stage, recorded in doc/runs
LANE_CELLS := nh_ckbuf_hr,nh_ckbuf_5ph,nh_ibias,nh_mux5,nh_ffe_latch,nh_slice_sel,nh_mux2,nh_predrv
LANE_CELLS := $(LANE_CELLS),nh_outstage,nh_zcal_replica,nh_zcal_amp_n,nh_zcal_amp_p,nh_zcal_ref,nh_zcal_window,nh_pad
.PHONY: deemph-attempt-switches deemph-attempt-shunt deemph-attempt-combined

deemph-attempt-switches: deps
	$(RECORD) deemph_attempt_switches benches/dr/deemph_attempt_switches.sp ss --cells nh_pad,nh_predrv \
	  --target deemph-attempt-switches

deemph-attempt-shunt: deps
	$(RECORD) deemph_attempt_shunt benches/dr/deemph_attempt_shunt.sp ss --cells nh_pad,nh_predrv \
	  --target deemph-attempt-shunt

# run the lane's de-emphasis bench on the committed stage
deemph-attempt-combined: deps
	$(RECORD) deemph_attempt_combined benches/deemph.sp ss --cells $(LANE_CELLS) --target deemph-attempt-combined

# Range codes at the locked corners, both temperature ends and the crossed corners
HEADROOM_RUNS := tt ss ff ss_cold ff_hot_low_supply ff@125 ss@-40:res=low:cap=low ss_low_rescap \
	ff_high_rescap ff@125:res=high:cap=high

range-headroom: deps
	$(RECORD) range_headroom benches/dr/range_headroom.sp $(HEADROOM_RUNS) --cells $(ZCAL_CELLS) \
	  --codes code_p,code_n,code_s --target range-headroom

# Window bits against range code for the logic bench's calibration model
.PHONY: zcal-table logic

# twelve ngspice transients, JOBS at a time, about ten minutes with two
JOBS ?= 2

zcal-table: deps
	$(PYTHON) -m nuthatch.zcal_table --jobs $(JOBS)

logic: deps
	signoff sim $(CONFIG) logic

# Gate-line skew of one slice at the legs
.PHONY: gate-skew

gate-skew: deps
	$(RECORD) gate_skew benches/dr/gate_skew.sp ss ff --cells nh_slice_sel,nh_mux2,nh_predrv,nh_outstage --target gate-skew

# Crossed corners, each block's shortest bench, recorded in one file. The blocks run at
# once, each into its own part in build/crossed, and every block runs even when another
# fails; the target fails if any did. The parts are joined in the order below.
CROSSED_RUNS := ss_cold ff_hot_low_supply ss_low_rescap ff_high_rescap
CROSSED := $(RECORD) crossed_corners --target crossed
.PHONY: crossed

crossed: deps
	rm -rf build/crossed doc/runs/crossed_corners.txt
	mkdir -p build/crossed
	status=0; pids=; \
	$(CROSSED) --record build/crossed/1.txt benches/dr/h4_ckbuf_hr.sp $(CROSSED_RUNS) \
	  --cells nh_ckbuf_hr --block "half-rate clock buffer" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/2.txt benches/dr/dr3_leg_linearity.sp $(CROSSED_RUNS) \
	  --cells nh_outstage --block "output stage legs" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/3.txt benches/dr/h1_pad_cap.sp $(CROSSED_RUNS) \
	  --cells nh_pad --block "pad" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/4.txt benches/dr/dr6_amp_input.sp $(CROSSED_RUNS) \
	  --cells $(AMP_CELLS) --block "calibration amplifiers" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/5.txt benches/dr/gate_skew.sp $(CROSSED_RUNS) \
	  --cells nh_slice_sel,nh_mux2,nh_predrv,nh_outstage --block "pre-driver gate lines" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/6.txt benches/zcal_settle.sp $(CROSSED_RUNS) \
	  --cells $(ZCAL_CELLS) --codes code_p,code_n,code_s --block "calibration" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/7.txt benches/dr/h4_mux5.sp $(CROSSED_RUNS) \
	  --cells $(CLOCK_CELLS) --block "5:1 mux and five-phase buffers" & pids="$$pids $$!"; \
	$(CROSSED) --record build/crossed/8.txt benches/dr/h3_slice_prbs.sp $(CROSSED_RUNS) \
	  --cells $(SLICE_CELLS) --block "slice front end" & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/crossed/1.txt > doc/runs/crossed_corners.txt; \
	for part in 2 3 4 5 6 7 8; do echo >> doc/runs/crossed_corners.txt; \
	  tail -n +3 build/crossed/$$part.txt >> doc/runs/crossed_corners.txt; done; \
	exit $$status

# Output impedance records, recorded in doc/runs
ZOUT_CELLS := nh_pad,nh_predrv,nh_outstage,nh_ibias,nh_zcal_ref,nh_zcal_replica,nh_zcal_amp_n,nh_zcal_amp_p,nh_zcal_window

.PHONY: zout-sigma zout-temperature zout-mismatch zout-poly

# DR7: 200 mismatch samples at tt, sigma of each leg type, ZOUT_JOBS samples at once
ZOUT_JOBS ?= 3
ZOUT_GROUPS := --group pull_up='^drive_.*_pu_[pn]_.*_ohm$$' --group pull_down='^drive_.*_pd_[pn]_.*_ohm$$' \
  --group shunt='^shunt_.*_odd_.*_ohm$$'
zout-sigma: deps
	$(RECORD) zout_sigma benches/zout.sp tt --cells $(ZOUT_CELLS) --target zout-sigma --samples 200 \
	  --jobs $(ZOUT_JOBS) $(ZOUT_GROUPS)

# calibrate at one temperature end, track the codes and measure at the other, both ways
zout-temperature: deps
	$(RECORD) zout_temperature benches/dr/zout_temperature.sp ss@-40 ss@125 ff@-40 ff@125 \
	  --cells $(ZOUT_CELLS) --target zout-temperature

# the leg_impedance_mismatch case, eight fixed seeds at tt, ZOUT_JOBS samples at once
zout-mismatch: deps
	$(RECORD) zout_mismatch benches/zout.sp tt --cells $(ZOUT_CELLS) --target zout-mismatch --samples 8 \
	  --jobs $(ZOUT_JOBS) $(ZOUT_GROUPS)

# calibration codes with the legs' poly swept across more than one range step at tt
zout-poly: deps
	$(RECORD) zout_poly benches/dr/zout_poly.sp tt --cells $(ZOUT_CELLS) --target zout-poly

# Layout plot
LAYOUT_GDS := build/layout/nh_outstage.gds
.PHONY: layout-plot

layout-plot:
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE is not set, and the plot needs its klayout module"; exit 1; }
	$(PYTHON_EXE) nuthatch/layout_plot.py $(LAYOUT_GDS) doc/plots/layout.png --cell nh_outstage

# Flow
# The lane logic through the stock flow on two cores, about ten minutes, into build/flow
.PHONY: flow flow-reports

flow: deps
	$(PYTHON) -m nuthatch.flow

# Read the reports of the last run again
flow-reports: deps
	$(PYTHON) -m nuthatch.flow --finished

# Copy the last run's D delays to the file that the lane bench reads
.PHONY: d-delays flow-liberties

d-delays: deps
	$(PYTHON) -m nuthatch.flow --copy build/flow/d_delays.txt tests/cases/d_delays.txt

# Time the last run's routed block at the kit's other Liberty corners, recorded in doc/runs
FLOW_LIBERTIES := ss_100C_1v40 ss_100C_1v60 ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80 \
	ff_n40C_1v76 ff_n40C_1v95 ff_100C_1v95

flow-liberties: deps
	$(PYTHON) -m nuthatch.flow --liberties $(FLOW_LIBERTIES) --record doc/runs/flow_liberties.txt

# Training
TRAIN_LIB := build/train/libnh_train.so
TRAIN_CFLAGS := -std=c99 -O2 -fPIC -shared -Wall -Wextra -Wpedantic
.PHONY: train training-table training-plot

train: $(TRAIN_LIB)

# Link under a temporary name, because the model and lane benches load the library while it may be rebuilt
$(TRAIN_LIB): train/nh_train.c train/nh_train.h
	@mkdir -p $(@D)
	$(CC) $(TRAIN_CFLAGS) -o $@.tmp train/nh_train.c -lm
	mv $@.tmp $@

# The tests and the benches load the library
test lane signoff: train

# The model bench's training at tt writes every setting's eye, which the table copies with its origin
MODEL_TT := build/signoff/nuthatch.sim.model/spec/model/tt

training-table: deps train extract
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m nuthatch.training table $(MODEL_TT) tests/cases/training_eyes.txt

training-plot: deps
	$(PYTHON) -m nuthatch.training plot tests/cases/training_eyes.txt doc/plots/training_trace.png \
	  --title "model eyes of the training sweep at tt, extracted output stage (make training-table)"

# Training bench
.PHONY: training-bench

# cocotb runs only in the logic bench, so it keeps its own requirements
build/cocotb.stamp: tests/cocotb/requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r tests/cocotb/requirements.txt
	@touch $@

deps: build/cocotb.stamp

training-bench: deps
	$(PYTHON) -m nuthatch.logic --training-only --out build/training-bench

# Transition bit on the extracted output stage, recorded in doc/runs
# The records simulate Magic's own netlist, because an earlier fold wrote the kit's poly units
# with m, which ngspice drops in a deck without a generic poly resistor (make poly-unit-m).
# An attempt takes the stage's generators and schematic as they were before the attempts, at
# ATTEMPT_BASE, into build/attempts/NAME, applies benches/dr/outstage_NAME.patch there, and draws
# and extracts the copy with the stage's own configuration, so that build/layout is never
# overwritten. The base is fixed because the kept shunt wells are in the generators since.
ATTEMPT_BASE := 1ff33b9
MAGIC_NETLIST := build/extracted/nh_outstage.spice
ATTEMPTS := build/attempts
STAGE_DECK_CELLS := nh_outstage,nh_pad,nh_predrv
STAGE_ATTEMPTS := shunt-wells inner-runs combined
.PHONY: stage-deemph-extracted $(addprefix stage-attempt-,$(STAGE_ATTEMPTS))

stage-deemph-extracted: deps extract
	$(RECORD) stage_deemph_extracted benches/dr/h1_stage_deemph.sp ss --cells $(STAGE_DECK_CELLS) \
	  --extracted $(MAGIC_NETLIST) --target stage-deemph-extracted

# Draw and extract one attempt's copy of the stage
$(ATTEMPTS)/%/extracted/nh_outstage.spice: benches/dr/outstage_%.patch $(wildcard layout/*.tcl) \
  spice/nh_outstage.spice signoff/nh_outstage.toml
	rm -rf $(ATTEMPTS)/$*
	mkdir -p $(ATTEMPTS)/$*/build/layout
	git archive $(ATTEMPT_BASE) layout spice | tar -x -C $(ATTEMPTS)/$*
	patch -d $(ATTEMPTS)/$* -p1 < $<
	cd $(ATTEMPTS)/$*/build/layout && $(MAGIC) ../../layout/nh_outstage.tcl < /dev/null
	cd $(ATTEMPTS)/$* && signoff extract $(CURDIR)/signoff/nh_outstage.toml nh_outstage --to extracted

STAGE_ATTEMPT = $(RECORD) stage_attempt_$(subst -,_,$(1)) benches/dr/h1_stage_deemph.sp ss \
  --cells $(STAGE_DECK_CELLS) --extracted $(ATTEMPTS)/$(1)/extracted/nh_outstage.spice \
  --target stage-attempt-$(1)

stage-attempt-shunt-wells: deps $(ATTEMPTS)/shunt-wells/extracted/nh_outstage.spice
	$(call STAGE_ATTEMPT,shunt-wells)

stage-attempt-inner-runs: deps $(ATTEMPTS)/inner-runs/extracted/nh_outstage.spice
	$(call STAGE_ATTEMPT,inner-runs)

stage-attempt-combined: deps $(ATTEMPTS)/combined/extracted/nh_outstage.spice
	$(call STAGE_ATTEMPT,combined)

# DRC and LVS of an attempt's copy, into its own build/signoff (a pattern rule, so never phony)
stage-attempt-check-%: $(ATTEMPTS)/%/extracted/nh_outstage.spice
	cd $(ATTEMPTS)/$* && signoff run $(CURDIR)/signoff/nh_outstage.toml --only drc,lvs

# The lane's de-emphasis bench on Magic's extraction of the stage
.PHONY: deemph-extracted

deemph-extracted: deps extract
	$(RECORD) deemph_extracted benches/deemph.sp ss --cells $(LANE_CELLS) --extracted $(MAGIC_NETLIST) \
	  --target deemph-extracted

# DC drive of the stage on Magic's netlist, on the folded copy that the lane's benches simulate
# and on the schematic, at the stage deck's controls
STAGE_DC := $(RECORD) stage_dc_drive benches/dr/stage_dc_drive.sp ss --cells nh_outstage --target stage-dc-drive
.PHONY: stage-dc-drive

stage-dc-drive: deps extract
	$(STAGE_DC) --extracted $(MAGIC_NETLIST) --block "Magic's netlist, $(MAGIC_NETLIST)"
	$(STAGE_DC) --extracted $(EXTRACTED) --append --block "folded copy, $(EXTRACTED)"
	$(STAGE_DC) --append --block "schematic, spice/nh_outstage.spice"

# The kit's 0.35 um poly unit written once with m=4, as the folded copy writes parallel units,
# in a deck of its own and beside a generic poly resistor that carries m
.PHONY: poly-unit-m

poly-unit-m: deps
	$(RECORD) poly_unit_m benches/dr/poly_unit_m.sp ss --cells "" --target poly-unit-m \
	  --block "alone, benches/dr/poly_unit_m.sp"
	$(RECORD) poly_unit_m benches/dr/poly_unit_m_generic.sp ss --cells "" --target poly-unit-m --append \
	  --block "beside a generic poly resistor with m=2, benches/dr/poly_unit_m_generic.sp"

# Stage deck on the extraction with one class of its capacitors left out at a time, three
# ngspice runs at once, each into its own part in build/screens, joined in the order below
SCREEN := $(RECORD) stage_deemph_screens benches/dr/h1_stage_deemph.sp ss --cells $(STAGE_DECK_CELLS) \
  --extracted $(MAGIC_NETLIST) --target stage-deemph-screens
LEG_TOP := 'x(pu|pd)[pn]\d+_top'
LEG_BRANCH := 'x(pu|pd)[pn]\d+_br\d'
SHUNT_INNER := 'xsh\d+_(ina|inb|mid|well)'
.PHONY: stage-deemph-screens

stage-deemph-screens: deps extract
	rm -rf build/screens doc/runs/stage_deemph_screens.txt
	mkdir -p build/screens
	status=0; pids=; \
	$(SCREEN) --record build/screens/1.txt --block "every capacitor" --drop-capacitors '.*' & pids="$$pids $$!"; \
	$(SCREEN) --record build/screens/2.txt --block "legs' top nodes" --drop-capacitors $(LEG_TOP) & pids="$$pids $$!"; \
	$(SCREEN) --record build/screens/3.txt --block "legs' range branches" --drop-capacitors $(LEG_BRANCH) & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; pids=; \
	$(SCREEN) --record build/screens/4.txt --block "top node to ctl inside each leg" \
	  --drop-capacitors '(x(pu|pd)[pn]\d+)_top \1_ctl' & pids="$$pids $$!"; \
	$(SCREEN) --record build/screens/5.txt --block "shunt switch, ina to mid" \
	  --drop-capacitors 'xsh(\d+)_ina xsh\1_mid' & pids="$$pids $$!"; \
	$(SCREEN) --record build/screens/6.txt --block "shunt legs' ina, inb, mid and well" \
	  --drop-capacitors $(SHUNT_INNER) & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; pids=; \
	$(SCREEN) --record build/screens/7.txt --block "shunt legs' switched well" \
	  --drop-capacitors 'xsh\d+_well' & pids="$$pids $$!"; \
	$(SCREEN) --record build/screens/8.txt --block "legs' top nodes and range branches, shunt legs' inner nets" \
	  --drop-capacitors $(LEG_TOP) --drop-capacitors $(LEG_BRANCH) --drop-capacitors $(SHUNT_INNER) \
	  & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/screens/1.txt > doc/runs/stage_deemph_screens.txt; \
	for part in 2 3 4 5 6 7 8; do echo >> doc/runs/stage_deemph_screens.txt; \
	  tail -n +3 build/screens/$$part.txt >> doc/runs/stage_deemph_screens.txt; done; \
	exit $$status
