PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/acarect.toml
CORE_CONFIG := signoff/rect_core.toml

.PHONY: typical test setup unit kitlib signoff datasheet cases crossings crossings-trim tables trim-netlists layout layout-plot model curves clean

typical: setup layout
	signoff sim $(CONFIG) dc --corner tt --samples 0 --out build/typical
	$(PYTHON) python/acarect/plot.py build/typical/spec/dc/tt/dc.dat build/typical/transfer_tt.png

test: setup unit kitlib signoff

# pip runs only when an import fails, so a machine that has the packages needs no network
setup:
	$(PYTHON) -c "import numpy, matplotlib, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib pytest gdstk
	$(PYTHON) -c "import numpy, matplotlib, pytest, gdstk"

KITLIB := build/kitlib
KIT_LIBRARY = $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice

# ngspice expands no environment variable in a deck, so the library's path goes into kit.inc in the
# run folder, and the start-up file there points ngspice at the project for the deck's includes
kitlib:
	test -n "$(PDK_ROOT)" && test -f $(KIT_LIBRARY)
	rm -rf $(KITLIB)
	mkdir -p $(KITLIB)
	echo ".lib $(KIT_LIBRARY) tt" > $(KITLIB)/kit.inc
	printf 'set num_threads=1\nsetcs sourcepath = ( $$sourcepath %s )\n' "$(CURDIR)" > $(KITLIB)/.spiceinit
	cd $(KITLIB) && SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/benches/kitlib.sp > kitlib.log 2>&1 || { tail -20 kitlib.log; exit 1; }
	grep -E '^(iout_(pos|neg)_ua|current_gain_(pos|neg)) = ' $(KITLIB)/kitlib.log
	test $$(grep -cE '^iout_(pos|neg)_ua = [0-9.]+e[-+][0-9]+$$' $(KITLIB)/kitlib.log) = 2

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

datasheet:
	$(PYTHON) python/acarect/datasheet.py $(CONFIG) build/signoff/acarect/spec/values.csv doc/characteristics.md doc/datasheet.md

# from the whole run, which holds the dc, wake, loop and burst benches at every corner
curves:
	$(PYTHON) python/acarect/curves.py build/signoff/acarect doc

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

crossings: layout crossings-trim
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	$(PYTHON) python/acarect/crossings.py runs $(CROSSINGS) $(CROSSING_BENCHES) | xargs -P 4 -n 2 sh -c '$(CROSSING_RUN)'
	$(PYTHON) python/acarect/crossings.py table $(CROSSINGS) $(CROSSING_RUNS) doc/crossings.md $(CROSSING_BENCHES)

# the gain trim's benches at the same corners, in a table of their own
CROSSING_TRIM_BENCHES := strings cmp bias trim

crossings-trim: CROSSING_RUNS := build/crossings_trim
crossings-trim: layout
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	$(PYTHON) python/acarect/crossings.py runs $(CROSSINGS) $(CROSSING_TRIM_BENCHES) | xargs -P 8 -n 2 sh -c '$(CROSSING_RUN)'
	$(PYTHON) python/acarect/crossings.py table $(CROSSINGS) $(CROSSING_RUNS) doc/crossings_trim.md $(CROSSING_TRIM_BENCHES)

tables:
	$(PYTHON) python/acarect/gmid.py build

# the gain trim's strings, switch trees and their wire loads, committed beside their generator
trim-netlists:
	$(PYTHON) netlists/trim_netlists.py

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
