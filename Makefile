# MEKAR receive slice
PYTHON ?= python3
CORNER ?= typical
CORNERS = typical slow fast

.PHONY: lane test check signoff codes channel plots reset-check design-benches ffe-offset noise cal-feedthrough clean

lane:
	$(PYTHON) -m mekar.lane --corner $(CORNER)

test: check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

codes:
	for corner in $(CORNERS); do $(PYTHON) -m mekar.codes $$corner --out build/codes/$$corner.json & done; wait
	$(PYTHON) -m mekar.codes --merge $(foreach corner,$(CORNERS),build/codes/$(corner).json)

channel:
	$(PYTHON) -m mekar.channel

# DR4: the divider reset released three clock periods later must give the same bits in the same order
reset-check:
	$(PYTHON) -m mekar.lane --corner typical --folder build/reset/first
	$(PYTHON) -m mekar.lane --corner typical --folder build/reset/late --reset-shift 3
	$(PYTHON) -m mekar.lane_compare build/reset/first build/reset/late | tee doc/runs/reset_check.txt

# block benches that no locked row runs, at every corner; their figures are recorded in doc/runs
design-benches:
	@for bench in clk_buf backend delay bias; do for corner in $(CORNERS); do \
	  signoff sim signoff/mekar.toml $$bench --corner $$corner || exit 1; \
	done; done | tee doc/runs/design_benches.txt

# DR2: FFE output offset with the calibration switch closed, 20 fixed seeds
ffe-offset:
	signoff sim signoff/mekar.toml ffe_offset --corner typical --samples 20 | tee doc/runs/ffe_offset.txt

# DR7 and the calibration feedthrough, at every corner
noise:
	@for corner in $(CORNERS); do signoff sim signoff/mekar.toml noise --corner $$corner || exit 1; done \
	  | tee doc/runs/noise.txt

cal-feedthrough:
	@for corner in $(CORNERS); do signoff sim signoff/mekar.toml cal_feedthrough --corner $$corner || exit 1; done \
	  | tee doc/runs/cal_feedthrough.txt

plots:
	$(PYTHON) -m mekar.plots build/lane/typical

clean:
	rm -rf build

# slicer input noise and clock-path jitter, at every corner
slicer-noise:
	@for corner in $(CORNERS); do signoff sim signoff/mekar.toml slicer_noise --corner $$corner || exit 1; done \
	  | tee doc/runs/slicer_noise.txt

clock-jitter:
	@for corner in $(CORNERS); do signoff sim signoff/mekar.toml clock_jitter --corner $$corner || exit 1; done \
	  | tee doc/runs/clock_jitter.txt

# noise and jitter budget at the trained codes, by hand
budget:
	$(PYTHON) -m mekar.budget --corner $(CORNER) --codes lane/codes.json
