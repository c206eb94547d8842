PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/acarect.toml
CORE_CONFIG := signoff/rect_core.toml

.PHONY: typical test unit signoff datasheet cases crossings tables layout layout-plot model curves clean

typical:
	signoff sim $(CONFIG) dc --corner tt --samples 0 --out build/typical
	$(PYTHON) python/acarect/plot.py build/typical/spec/dc/tt/dc.dat build/typical/transfer_tt.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

datasheet:
	$(PYTHON) python/acarect/datasheet.py $(CONFIG) build/signoff/acarect/spec/values.csv doc/characteristics.md doc/datasheet.md

# the burst bench has no row, so the whole run leaves it out
curves: layout
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) burst --corner $$corner --samples 0 --out build/curves/burst_$$corner || exit 1; done
	$(PYTHON) python/acarect/curves.py build/signoff/acarect doc --burst build/curves/burst_tt build/curves/burst_ss_cold build/curves/burst_ff_hot

CASE := build/cases/tail_a_plus_2pct

cases:
	rm -rf $(CASE)
	mkdir -p $(CASE)
	cp -r benches netlists python signoff layout $(CASE)
	cd $(CASE) && patch -p1 < ../../../tests/cases/tail_a_plus_2pct.patch
	cd $(CASE) && mkdir -p build/gds && $(PYTHON) layout/rect_core.py build/gds/rect_core.gds
	cd $(CASE) && signoff sim $(CONFIG) dc --corner ss_cold --samples 0 --out out
	cat $(CASE)/out/spec/dc/ss_cold/post.log

CROSSINGS := crossings/acarect_crossings.toml
CROSSING_RUNS := build/crossings
CROSSING_BENCHES := sensor dda bias dc wake startup loop

# one run: $$0 is the bench, $$1 the corner
# signoff sim exits 1 on a missed row, so the status goes into the log for crossings.py to judge
CROSSING_RUN = signoff sim $(CROSSINGS) $$0 --corner $$1 --samples 0 --out $(CROSSING_RUNS)/$$0_$$1 \
	> $(CROSSING_RUNS)/$$0_$$1.log 2>&1; echo "signoff exit status $$?" >> $(CROSSING_RUNS)/$$0_$$1.log

crossings: layout
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	$(PYTHON) python/acarect/crossings.py runs $(CROSSINGS) $(CROSSING_BENCHES) | xargs -P 4 -n 2 sh -c '$(CROSSING_RUN)'
	$(PYTHON) python/acarect/crossings.py table $(CROSSINGS) $(CROSSING_RUNS) doc/crossings.md $(CROSSING_BENCHES)

tables:
	$(PYTHON) python/acarect/gmid.py build

layout:
	mkdir -p build/gds
	$(PYTHON) layout/rect_core.py build/gds/rect_core.gds

# openvaf exits 0 without writing the file when it finds no linker, hence the test -f
model: build/model/acarect.osdi

build/model/acarect.osdi: model/acarect.va
	mkdir -p build/model
	rm -f $@
	openvaf model/acarect.va -o $@
	test -f $@

# KLayout's Python module lives in its own interpreter
layout-plot: layout
	$(PYTHON_EXE) python/acarect/layout_plot.py build/gds/rect_core.gds doc/rect_core_layout.png

clean:
	rm -rf build
