# nuthatch-driver

PYTHON ?= python3
CONFIG := signoff/nuthatch.toml
RUNS := build/runs
DECK := $(PYTHON) -m nuthatch.rundeck
export TMPDIR ?= /tmp
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: deps test lane signoff plots dr clean

# Install Python packages once
build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: build/deps.stamp

# Run the unit tests
test: deps
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

# Run the transistor lane at the typical corner
lane: deps
	signoff sim $(CONFIG) lane --corner tt

# Run the whole sign-off
signoff: deps
	signoff run $(CONFIG)

clean:
	rm -rf build

# Design review runs, recorded in doc/runs
RECORD := $(PYTHON) -m nuthatch.record
SLICE_CELLS := nh_ffe_latch,nh_slice_sel,nh_mux2,nh_predrv
CLOCK_CELLS := nh_ckbuf_hr,nh_ckbuf_5ph,nh_mux5
ZCAL_CELLS := nh_zcal_replica,nh_zcal_amp_n,nh_zcal_amp_p,nh_zcal_ref,nh_zcal_window,nh_ibias,nh_pad

.PHONY: dr1 dr2 dr3 dr4 dr5 dr6 range-step clocks

dr: dr1 dr2 dr3 dr4 dr5 dr6 range-step clocks

dr1: deps
	$(RECORD) dr1_cursor_timing benches/dr/dr1_cursor_timing.sp ss ff --cells $(SLICE_CELLS) --target dr1

dr2: deps
	$(RECORD) dr2_shunt_leg benches/dr/dr2_shunt_leg.sp ss ss@-40 ff --cells nh_outstage --target dr2

dr3: deps
	$(RECORD) dr3_leg_linearity benches/dr/dr3_leg_linearity.sp tt ss ff --cells nh_outstage --target dr3

dr4: deps
	$(RECORD) dr4_all_shunt benches/dr/dr4_all_shunt.sp ss ff --cells nh_outstage,nh_pad --target dr4

range-step: deps
	$(RECORD) range_step benches/dr/range_step.sp ss@-40 ff --cells nh_outstage --target range-step

clocks: deps
	$(RECORD) clock_buffers benches/dr/h4_ckbuf_hr.sp tt ss ff ss@-40 ff@125 --cells nh_ckbuf_hr --target clocks
	$(RECORD) mux5_timing benches/dr/h4_mux5.sp tt ss ff --cells $(CLOCK_CELLS) --target clocks
