# MEKAR receive slice
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= typical
CORNERS = typical slow fast
CELLS_SCHEMATIC := every block from its schematic, the tap cells too
CELLS_EXTRACTED := tap cells extracted, the other blocks from their schematics

.PHONY: lane budget test check signoff channel plots reset-check design-benches ffe-offset noise cal-feedthrough crossed \
	crossed-lane clean layout extract layout-png ibis ibis-build

# signoff sim keeps a command's standard error in the run's command.log, so a long bench's stage lines
# ("lane: fit at typical") are followed there and shown on standard error while it runs:
# $(call followed,BENCH,OUT), whose status is that of signoff sim
followed = log=$(2)/spec/$(1)/$(CORNER)/command.log; rm -f $$log; \
	signoff sim signoff/mekar.toml $(1) --corner $(CORNER) --out $(2) & run=$$!; \
	tail -F -n +1 --pid=$$run $$log 2>/dev/null | grep --line-buffered '^$(1): ' >&2; wait $$run

# the lane bench as the sign-off runs it, on the extracted tap cells, then which netlist it ran
LANE_RUN ?= build/lane-run/$(CORNER)

lane: extract
	@status=0; $(call followed,lane,$(LANE_RUN)) || status=$$?; \
	$(PYTHON) -m mekar.lane --describe $(LANE_RUN)/spec/lane/$(CORNER)/figures.json || status=1; exit $$status

# the unit tests, the tap cells' GDS and merged extraction and the IBIS file afresh side by side, then the
# sign-off, which reads the last two
test:
	$(MAKE) --no-print-directory -j3 -O check extract ibis-build
	$(MAKE) --no-print-directory signoff

check:
	$(PYTHON) -m pytest -q tests

# Every configuration side by side, each on its own share of the cores (SIGNOFF_JOBS, NAME:JOBS, 2 if not
# named); the logs are printed whole once all have ended, and each one's wall time goes to build/signoff-times.txt.
SIGNOFF_JOBS ?= ffe_taps:2 mekar:7

signoff:
	@mkdir -p build; rm -f build/signoff-times.txt
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); pids=; \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  jobs=$$(echo "$(SIGNOFF_JOBS)" | tr ' ' '\n' | sed -n "s/^$$name://p"); \
	  ( start=$$(date +%s); signoff run $$config -j $${jobs:-2} > build/signoff-$$name.log 2>&1; code=$$?; \
	    echo "signoff run $$config -j $${jobs:-2}: exit $$code, wall $$(( $$(date +%s) - start )) s" \
	      >> build/signoff-times.txt; exit $$code ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $$configs; do echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

channel:
	$(PYTHON) -m mekar.channel
	$(PYTHON) -m mekar.plots channel $(PLOT_RUNS)/channel --out doc/img/channel_loss.png

# IBIS view of the pads: ngspice sweeps of rx_term at the three corners, then the file
ibis:
	$(PYTHON) -m mekar.ibis sweep --out ibis/sweeps
	$(PYTHON) -m mekar.ibis write --sweeps ibis/sweeps --out ibis/mekar_rx.ibs

# the same under build/ibis, which the sign-off compares with the committed files
ibis-build:
	rm -rf build/ibis
	$(PYTHON) -m mekar.ibis sweep --out build/ibis/sweeps --folder build/ibis/runs
	$(PYTHON) -m mekar.ibis write --sweeps build/ibis/sweeps --out build/ibis/mekar_rx.ibs

# tap cells: Magic writes the GDS, then the layers Magic leaves out are added in KLayout.
# Magic saves each device cell as a .mag file in its working folder, which must start empty.
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "layout: $(PYTHON_EXE) cannot import klayout;" \
	  "set PYTHON_EXE to a python with the klayout module" >&2; exit 1; }
	rm -rf build/layout
	@mkdir -p build/layout/cells
	cd build/layout/cells && FFE_TAPS_GDS=$(CURDIR)/build/layout/ffe_taps.gds \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/ffe_taps.tcl < /dev/null
	@test -s build/layout/ffe_taps.gds || { echo "layout: Magic wrote no build/layout/ffe_taps.gds" >&2; exit 1; }
	$(PYTHON_EXE) layout/gds_fix.py build/layout/ffe_taps.gds

# the committed picture of the tap cells
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/ffe_taps.gds doc/img/ffe_taps_layout.png --width 1100 --height 1000

# Magic writes one instance per finger, which ngspice runs many times slower, so the project's own
# extraction merges parallel fingers (doc/notes/ffe_taps-extraction-cost.md). taps_extracted is emptied
# for this step, since signoff extract refuses a configuration whose own extraction is not there yet.
extract: layout
	signoff extract -D taps_extracted= signoff/ffe_taps.toml ffe_taps
	$(PYTHON) -m mekar.extract build/extracted/ffe_taps.spice build/extracted/ffe_taps_merged.spice

# DR4: the divider reset released three clock periods later must give the same bits in the same order
reset-check:
	$(PYTHON) -m mekar.lane --corner typical --folder build/reset/first
	$(PYTHON) -m mekar.lane --corner typical --folder build/reset/late --reset-shift 3 \
	  --trained build/reset/first/trained.json
	$(PYTHON) -m mekar.lane_compare build/reset/first build/reset/late | tee doc/runs/reset_check.txt

# block benches that no locked row runs, at every corner; their figures are recorded in doc/runs
design-benches:
	@for bench in clk_buf backend delay bias; do for corner in $(CORNERS); do \
	  signoff sim benches/design.toml $$bench --corner $$corner || exit 1; \
	done; done | tee doc/runs/design_benches.txt

# DR2: FFE output offset with the calibration switch closed, 20 fixed seeds
ffe-offset:
	signoff sim benches/design.toml ffe_offset --corner typical --samples 20 | tee doc/runs/ffe_offset.txt

# DR7 and the calibration feedthrough, at every corner
noise:
	@for corner in $(CORNERS); do signoff sim benches/design.toml noise --corner $$corner || exit 1; done \
	  | tee doc/runs/noise.txt

cal-feedthrough:
	@for corner in $(CORNERS); do signoff sim benches/design.toml cal_feedthrough --corner $$corner || exit 1; done \
	  | tee doc/runs/cal_feedthrough.txt

# FFE figures that no locked row reads, from the bench entry in benches/design.toml at every corner, two at a
# time, tap cells extracted (make extract first), or their schematic with SCHEMATIC=1, which records into
# doc/runs/ffe_sweeps_schematic.txt. Each corner's output is recorded, a failed one as it failed.
FFE_SWEEPS = build/ffe-sweeps
SWEEPS_RECORD = doc/runs/ffe_sweeps$(if $(SCHEMATIC),_schematic).txt
SWEEPS_JOBS ?= 2
FFE_SWEEPS_RUNS = $(addprefix ffe-sweeps-,$(CORNERS))

.PHONY: ffe-sweeps $(FFE_SWEEPS_RUNS)

ffe-sweeps:
	rm -rf $(FFE_SWEEPS)
	-$(MAKE) -k -j$(SWEEPS_JOBS) $(FFE_SWEEPS_RUNS)
	@{ echo "# Generated by: make ffe-sweeps$(if $(SCHEMATIC), SCHEMATIC=1), which runs signoff sim benches/design.toml" \
	  "ffe_sweeps --corner CORNER $(if $(SCHEMATIC),--schematic )--out $(FFE_SWEEPS)/CORNER at typical, slow and fast," \
	  "on commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- spice benches layout | grep -q . \
	  && echo ' with local changes under spice/, benches/ or layout/')" \
	  "($(if $(SCHEMATIC),$(CELLS_SCHEMATIC),$(CELLS_EXTRACTED)))"; \
	  for corner in $(CORNERS); do echo; echo "== $$corner"; cat $(FFE_SWEEPS)/$$corner.txt \
	  || echo "no record of this corner"; done; } > $(SWEEPS_RECORD)
	@cat $(SWEEPS_RECORD)
	@failed=; for corner in $(CORNERS); do grep -q '^exit status 0,' $(FFE_SWEEPS)/$$corner.txt 2>/dev/null \
	  || failed="$$failed $$corner"; done; test -z "$$failed" || { echo "ffe-sweeps: failed at$$failed" >&2; exit 1; }

# A corner counts as run only once the bench's last figure is in its log, so a deck that stops early
# without an ngspice error still fails.
$(FFE_SWEEPS_RUNS): ffe-sweeps-%:
	@mkdir -p $(FFE_SWEEPS)
	@start=$$(date +%s); signoff sim benches/design.toml ffe_sweeps --corner $* $(if $(SCHEMATIC),--schematic) \
	  --out $(FFE_SWEEPS)/$* \
	  > $(FFE_SWEEPS)/$*.out 2>&1; status=$$?; log=$(FFE_SWEEPS)/$*/spec/ffe_sweeps/$*/run.log; \
	  grep -q '^tap_fullscale_post_ua = ' $$log 2>/dev/null || [ $$status -ne 0 ] || status=1; \
	  { cat $(FFE_SWEEPS)/$*.out; echo "exit status $$status, elapsed $$(( $$(date +%s) - start )) s"; echo; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' $$log 2>/dev/null; } > $(FFE_SWEEPS)/$*.txt; exit $$status

# The tap-cell deck (benches/ffe_taps.sp, bench entry in benches/design.toml) at every corner, one at a time:
# each tap's weight at every code and sign, its range at codes 8, 16 and 63, the summing node's bandwidth and
# common mode and the tap input capacitance, tap cells extracted (make extract first), or their schematic with
# SCHEMATIC=1. A corner counts as run only once the deck's last figure is in its log.
TAPS_BENCH = build/ffe-taps-bench
TAPS_RECORD = doc/runs/ffe_taps_bench$(if $(SCHEMATIC),_schematic).txt

.PHONY: ffe-taps-bench

ffe-taps-bench:
	rm -rf $(TAPS_BENCH)
	@mkdir -p $(TAPS_BENCH)
	@{ echo "# Generated by: make ffe-taps-bench$(if $(SCHEMATIC), SCHEMATIC=1), which runs signoff sim" \
	  "benches/design.toml ffe_taps --corner CORNER $(if $(SCHEMATIC),--schematic )--out $(TAPS_BENCH)/CORNER at" \
	  "typical, slow and fast one at a time, on commit $$(git rev-parse --short HEAD)$$(git status --porcelain \
	  -- spice benches layout | grep -q . && echo ' with local changes under spice/, benches/ or layout/')" \
	  "($(if $(SCHEMATIC),$(CELLS_SCHEMATIC),$(CELLS_EXTRACTED)))"; \
	  for corner in $(CORNERS); do echo; echo "== $$corner"; start=$$(date +%s); \
	    signoff sim benches/design.toml ffe_taps --corner $$corner $(if $(SCHEMATIC),--schematic) \
	      --out $(TAPS_BENCH)/$$corner 2>&1; code=$$?; log=$(TAPS_BENCH)/$$corner/spec/ffe_taps/$$corner/run.log; \
	    grep -q '^p1db_post_code63_mv = ' $$log 2>/dev/null || [ $$code -ne 0 ] || code=1; \
	    echo "exit status $$code, elapsed $$(( $$(date +%s) - start )) s"; echo; \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' $$log 2>/dev/null; done; } > $(TAPS_BENCH)/record.txt; \
	  cp $(TAPS_BENCH)/record.txt $(TAPS_RECORD); cat $(TAPS_RECORD); \
	  ! grep -q '^exit status [^0]' $(TAPS_RECORD)

# The summing node's linear range from the ffe bench of the sign-off's configuration at every corner, one
# corner at a time with the tap cells extracted (make extract first), and the gain loop's swing that fits
# every corner with 10 % to spare. SCHEMATIC=1 simulates the tap cells' schematic instead and records into
# doc/runs/ffe_linear_range_schematic.txt. Each corner's output is recorded, a failed one as it failed.
FFE_LINEAR = build/ffe-linear
FFE_LINEAR_RUNS = $(addprefix ffe-linear-,$(CORNERS))
SCHEMATIC ?=

.PHONY: ffe-linear-range $(FFE_LINEAR_RUNS)

ffe-linear-range:
	rm -rf $(FFE_LINEAR)
	-$(MAKE) -k $(FFE_LINEAR_RUNS)
	$(PYTHON) -m mekar.linear_range $(FFE_LINEAR) $(if $(SCHEMATIC),--schematic) \
	  --record doc/runs/ffe_linear_range$(if $(SCHEMATIC),_schematic).txt

$(FFE_LINEAR_RUNS): ffe-linear-%:
	@mkdir -p $(FFE_LINEAR)
	@start=$$(date +%s); signoff sim signoff/mekar.toml ffe --corner $* $(if $(SCHEMATIC),--schematic) --out $(FFE_LINEAR)/$* \
	  > $(FFE_LINEAR)/$*.out 2>&1; status=$$?; \
	  { cat $(FFE_LINEAR)/$*.out; echo "exit status $$status, elapsed $$(( $$(date +%s) - start )) s"; } \
	  > $(FFE_LINEAR)/$*.txt; cat $(FFE_LINEAR)/$*.txt; exit $$status

# block benches at the crossed corners of benches/crossed_corners.toml and, for comparison, at the locked
# corners; nominal devices, no mismatch
crossed:
	$(PYTHON) -m mekar.crossed benches --corners slow_cold fast_hot slow_bcs fast_wcs typical slow fast \
	  --record doc/runs/crossed_corners.txt

# the lane at the crossed corners on codes trained at typical, from a full typical lane or model run
TRAINED ?= build/lane/typical/trained.json
crossed-lane:
	$(PYTHON) -m mekar.crossed lane --trained $(TRAINED) --trained-at typical --record doc/runs/crossed_lane.txt

# Runs behind the plots, each in its own folder under build/plots: the lane at every corner with the
# tap cells extracted, and the model bench at typical (make -j3 plot-runs puts the corners side by side).
# The committed eye, bathtub and training plots in doc/img were drawn by the commands of make plots from
# the lane and model bench folders of a .ci/run (build/signoff/mekar/spec/...), and the channel plot by make plots.
PLOT_RUNS = build/plots
PLOT_LANES = $(addprefix plot-lane-,$(CORNERS))

.PHONY: plot-runs plot-model $(PLOT_LANES)

plot-runs: $(PLOT_LANES) plot-model

# signoff sim exits 1 while any row of the bench is unmet or unmeasured (those on the pending list), so a
# run counts here by the file that the plots read, which the bench writes only once it has finished.
$(PLOT_LANES): plot-lane-%:
	-signoff sim signoff/mekar.toml lane --corner $* --out $(PLOT_RUNS)/$*
	@test -s $(PLOT_RUNS)/$*/spec/lane/$*/figures.json || { echo "plot-lane-$*: the lane wrote no figures.json;" \
	  "see $(PLOT_RUNS)/$*/spec/lane/$*/command.log" >&2; exit 1; }

plot-model:
	-signoff sim signoff/mekar.toml model --corner typical --out $(PLOT_RUNS)/model
	@test -s $(PLOT_RUNS)/model/spec/model/typical/trained.json || { echo "plot-model: the model bench wrote no" \
	  "trained.json; see $(PLOT_RUNS)/model/spec/model/typical/command.log" >&2; exit 1; }

plots:
	$(PYTHON) -m mekar.plots channel $(PLOT_RUNS)/channel --out doc/img/channel_loss.png
	$(PYTHON) -m mekar.plots eye $(addprefix $(PLOT_RUNS)/,$(CORNERS)) --out doc/img/eye_corners.png
	$(PYTHON) -m mekar.plots bathtub $(PLOT_RUNS)/model --out doc/img/bathtub_typical.png
	$(PYTHON) -m mekar.plots trace $(PLOT_RUNS)/model --out doc/img/training_typical.png

clean:
	rm -rf build

# lane model: static and shared library from position-independent objects, and its evaluator
MODEL_BUILD = build/model
MODEL_LIBRARY_SOURCES = $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_OBJECTS = $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_LIBRARY_SOURCES))
MODEL_CXXFLAGS = -std=c++17 -O2 -fPIC -Wall -Wextra

.PHONY: model

model: $(MODEL_BUILD)/libmekar_model.a $(MODEL_BUILD)/libmekar_model.so $(MODEL_BUILD)/mekar_eval

$(MODEL_BUILD)/%.o: model/%.cpp $(wildcard model/*.h)
	@mkdir -p $(MODEL_BUILD)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/libmekar_model.a: $(MODEL_OBJECTS)
	rm -f $@
	$(AR) rcs $@ $^

$(MODEL_BUILD)/libmekar_model.so: $(MODEL_OBJECTS)
	$(CXX) -shared -o $@ $^

$(MODEL_BUILD)/mekar_eval: $(MODEL_BUILD)/main.o $(MODEL_BUILD)/libmekar_model.a
	$(CXX) -o $@ $^

# AMI receiver library on the model's own sources; only the three AMI functions are exported
AMI_BUILD ?= build/ami
AMI_MODEL_SOURCES = model/params.cpp model/model.cpp
AMI_OBJECTS = $(AMI_BUILD)/mekar_rx.o $(patsubst model/%.cpp,$(AMI_BUILD)/model_%.o,$(AMI_MODEL_SOURCES))
AMI_CXXFLAGS = -std=c++17 -O2 -fPIC -fvisibility=hidden -Wall -Wextra -Imodel

.PHONY: ami

ami: $(AMI_BUILD)/mekar_rx_ami.so

$(AMI_BUILD)/mekar_rx.o: ami/mekar_rx.cpp $(wildcard model/*.h)
	@mkdir -p $(AMI_BUILD)
	$(CXX) $(AMI_CXXFLAGS) -c $< -o $@

$(AMI_BUILD)/model_%.o: model/%.cpp $(wildcard model/*.h)
	@mkdir -p $(AMI_BUILD)
	$(CXX) $(AMI_CXXFLAGS) -c $< -o $@

$(AMI_BUILD)/mekar_rx_ami.so: $(AMI_OBJECTS)
	$(CXX) -shared -o $@ $^

# Receiver data of the AMI library at every corner, from the fit bench with the tap cells extracted, two
# corners at a time. Each file keeps only the keys the library reads (mekar/ami_data.py).
AMI_DATA_RUNS = build/ami-data
AMI_DATA_FITS = $(addprefix ami-data-fit-,$(CORNERS))

.PHONY: ami-data $(AMI_DATA_FITS) views

ami-data:
	$(MAKE) -j2 $(AMI_DATA_FITS)
	@for corner in $(CORNERS); do \
	  $(PYTHON) -m mekar.ami_data $$corner $(AMI_DATA_RUNS)/$$corner ami/data/mekar_rx_$$corner.txt || exit 1; \
	done

$(AMI_DATA_FITS): ami-data-fit-%:
	signoff sim benches/design.toml fit --corner $* --out $(AMI_DATA_RUNS)/$*

# the board package: the .ibs with the library, its .ami and the receiver data beside it
VIEWS = build/views

views: ami
	$(PYTHON) -m mekar.views $(VIEWS) --library $(AMI_BUILD)/mekar_rx_ami.so

# training logic
RTL = rtl/gearbox.sv rtl/prbs.sv rtl/offset_cal.sv rtl/lms.sv rtl/spacing_search.sv \
      rtl/sequencer.sv rtl/regs.sv rtl/mekar_logic.sv
LOGIC_MODEL ?= $(MODEL_LIBRARY_SOURCES)
LOGIC_MODEL_INCLUDE ?= model
LOGIC_PARAMS ?= model/params
LOGIC_BUILD ?= build/logic
LOGIC_BIN = $(LOGIC_BUILD)/obj/Vlogic_tb

.PHONY: lint synth logic-build logic-bench logic-reset logic-train

lint:
	verilator --lint-only -Wall --top-module mekar_logic $(RTL)

# fails on a Yosys warning or any latch
synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top mekar_logic; \
	  synth -top mekar_logic; select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_* t:\$$sr; \
	  tee -q -o build/synth/stat.txt stat"
	@! grep -E '^Warning:' build/synth/yosys.log

logic-build: $(LOGIC_BIN)

# The logic bench builds at -O1. The model, lane and budget benches build it afresh for one bring-up each
# and pass LOGIC_OPT=-O0, which builds in 55 CPU s against 98 s and trains in 5 s against 1 s, with the
# same codes.
LOGIC_OPT ?= -O1

$(LOGIC_BIN): $(RTL) tb/logic_tb.sv $(LOGIC_MODEL) $(wildcard $(LOGIC_MODEL_INCLUDE)/*.h $(LOGIC_MODEL_INCLUDE)/*.svh)
	@mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing --assert -j 2 --top-module logic_tb \
	  --timescale 1ns/1ps +incdir+$(LOGIC_MODEL_INCLUDE) -Mdir $(LOGIC_BUILD)/obj -CFLAGS "$(LOGIC_OPT) -I$(abspath $(LOGIC_MODEL_INCLUDE))" \
	  -MAKEFLAGS "OPT_FAST=$(LOGIC_OPT) OPT_SLOW=-O0 OPT_GLOBAL=$(LOGIC_OPT)" \
	  $(RTL) tb/logic_tb.sv $(abspath $(LOGIC_MODEL)) > $(LOGIC_BUILD)/build.log 2>&1 \
	  || { tail -40 $(LOGIC_BUILD)/build.log; exit 1; }

logic-bench: logic-build
	@$(LOGIC_BIN) +verilator+quiet +params_dir=$(LOGIC_PARAMS)

# every output known after rst with clk_word stopped, in Icarus
logic-reset:
	@mkdir -p build/logic_reset
	@iverilog -g2012 -o build/logic_reset/sim -s logic_reset $(RTL) tb/logic_reset.sv \
	  > build/logic_reset/build.log 2>&1 || { cat build/logic_reset/build.log; exit 1; }
	@timeout 600 vvp -n build/logic_reset/sim

# one bring-up on a parameter file, codes at lock as JSON and the trace as CSV
TRAIN_PARAMS ?= model/params/typical_16db.txt
TRAIN_CODES ?= build/logic/codes.json
TRAIN_TRACE ?= build/logic/trace.csv

logic-train: logic-build
	@$(LOGIC_BIN) +verilator+quiet +params=$(TRAIN_PARAMS) +codes=$(TRAIN_CODES) +trace=$(TRAIN_TRACE)

# model parameter files of every corner for both channels, corners side by side
.PHONY: params
PARAMS_JOBS ?= 1
PARAMS_SAMPLES ?= 16

params:
	$(MAKE) -j3 $(foreach corner,$(CORNERS),params-$(corner))

params-%:
	mkdir -p build/params/$*
	$(PYTHON) -m mekar.fit --corner $* --channel 16db 19db --jobs $(PARAMS_JOBS) --samples $(PARAMS_SAMPLES) --folder build/params/$* \
	  --out model/params/$*_16db.txt model/params/$*_19db.txt > build/params/$*/fit.txt
	cat build/params/$*/fit.txt

# The slicer amplifier's figures at every corner, one corner at a time (benches/slicer_amp.sp, bench entry in
# benches/design.toml), then its own offset over 20 mismatch samples at typical (benches/slicer_amp_offset.sp),
# into doc/runs/slicer_amp.txt. Each run's output is recorded, a failed one as it failed.
SLICER_AMP = build/slicer-amp
SLICER_AMP_RUNS = $(addprefix slicer-amp-,$(CORNERS)) slicer-amp-mismatch

.PHONY: slicer-amp $(SLICER_AMP_RUNS)

slicer-amp:
	rm -rf $(SLICER_AMP)
	-$(MAKE) -k $(SLICER_AMP_RUNS)
	@{ echo "# Generated by: make slicer-amp, which runs signoff sim benches/design.toml slicer_amp --corner CORNER" \
	  "--out $(SLICER_AMP)/CORNER at typical, slow and fast and signoff sim benches/design.toml slicer_amp_offset" \
	  "--corner typical --samples 20, on commit $$(git rev-parse --short HEAD)$$(git status \
	  --porcelain -- spice benches | grep -q . && echo ' with local changes under spice/ or benches/')" \
	  "(schematic)"; \
	  for corner in $(CORNERS) mismatch; do echo; echo "== $$corner"; cat $(SLICER_AMP)/$$corner.txt \
	  || echo "no record of this run"; done; } > doc/runs/slicer_amp.txt
	@cat doc/runs/slicer_amp.txt
	@failed=; for corner in $(CORNERS) mismatch; do grep -q '^exit status 0,' $(SLICER_AMP)/$$corner.txt 2>/dev/null \
	  || failed="$$failed $$corner"; done; test -z "$$failed" || { echo "slicer-amp: failed at$$failed" >&2; exit 1; }

# A corner counts as run only once the bench's last figure is in its log, so a deck that stops early
# without an ngspice error still fails.
$(addprefix slicer-amp-,$(CORNERS)): slicer-amp-%:
	@mkdir -p $(SLICER_AMP)
	@start=$$(date +%s); signoff sim benches/design.toml slicer_amp --corner $* --out $(SLICER_AMP)/$* \
	  > $(SLICER_AMP)/$*.out 2>&1; status=$$?; log=$(SLICER_AMP)/$*/spec/slicer_amp/$*/run.log; \
	  grep -q '^kickback_mv = ' $$log 2>/dev/null || [ $$status -ne 0 ] || status=1; \
	  { cat $(SLICER_AMP)/$*.out; echo "exit status $$status, elapsed $$(( $$(date +%s) - start )) s"; echo; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' $$log 2>/dev/null; } > $(SLICER_AMP)/$*.txt; exit $$status

# every sample's log must hold the deck's last figure
slicer-amp-mismatch:
	@mkdir -p $(SLICER_AMP)
	@start=$$(date +%s); signoff sim benches/design.toml slicer_amp_offset --corner typical --samples 20 \
	  --out $(SLICER_AMP)/mismatch > $(SLICER_AMP)/mismatch.out 2>&1; status=$$?; \
	  logs=$$(ls $(SLICER_AMP)/mismatch/spec/slicer_amp_offset/typical_sample_*/run.log 2>/dev/null); \
	  [ $$(echo $$logs | wc -w) -eq 20 ] || [ $$status -ne 0 ] || status=1; \
	  for log in $$logs; do grep -q '^residual_mv = ' $$log || [ $$status -ne 0 ] || status=1; done; \
	  { cat $(SLICER_AMP)/mismatch.out; echo "exit status $$status, elapsed $$(( $$(date +%s) - start )) s"; echo; \
	  for log in $$logs; do echo "$$(basename $$(dirname $$log)): $$(grep -E '^[a-z_]+ = ' $$log | tr '\n' ' ')"; \
	  done; } > $(SLICER_AMP)/mismatch.txt; exit $$status

# slicer input noise and clock-path jitter, at every corner
slicer-noise:
	@for corner in $(CORNERS); do signoff sim benches/design.toml slicer_noise --corner $$corner || exit 1; done \
	  | tee doc/runs/slicer_noise.txt

clock-jitter:
	@for corner in $(CORNERS); do signoff sim benches/design.toml clock_jitter --corner $$corner || exit 1; done \
	  | tee doc/runs/clock_jitter.txt

# the budget bench as the sign-off runs it, at one corner
budget: extract
	@$(call followed,budget,build/budget-run/$(CORNER))

# training logic through the stock OpenROAD flow (ORFS), every output under build/flow
FLOW_RESULTS = build/flow/results/ihp-sg13g2/mekar_logic/base

.PHONY: flow flow-bench flow-png

flow:
	@flow/run.sh $(RTL)

# the flow from source, then its final slack, derate and violations
flow-bench: flow
	@$(PYTHON) -m mekar.flow build/flow

# the committed picture of the routed logic
flow-png: flow
	@test -s $(FLOW_RESULTS)/6_final.gds || { echo "flow-png: the flow wrote no $(FLOW_RESULTS)/6_final.gds" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $(FLOW_RESULTS)/6_final.gds doc/img/logic_routed.png --width 800 --height 800
