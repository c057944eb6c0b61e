PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/velin.toml
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup sim test signoff check gds osdi png rules clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Start-up bench at tt, the main simulation
sim: setup gds
	signoff sim $(CONFIG) startup --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
signoff: gds osdi
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

check: test rules signoff

# Drawn core, from the kit's PCells; velin_ref's sign-off simulates its extraction
gds:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/velin_core.py

# Verilog-A model, for the model bench
# Compiled for a generic CPU, because OpenVAF tunes for the build machine by default.
osdi: build/osdi/velin_ref.osdi

build/osdi/velin_ref.osdi: model/velin_ref.va
	mkdir -p build/osdi
	openvaf --target_cpu generic -o $@ $<

# Picture of the drawn core for doc/
png:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd png=doc/velin_core_layout.png -r layout/velin_core.py

# LU.b and wide-line spacing on the drawn core
rules: gds
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/velin_core.gds velin_core

clean:
	rm -rf build .pytest_cache

# OUTSIDE CI
# Diagnostic and corner runs, started by hand and never from check
SWEEPS := sweeps/velin_sweeps.toml
CROSSINGS := sweeps/velin_crossings_all.toml
JOBS ?= 3

.PHONY: decompose step crossings mismatch

# PSRR at 1 kHz split by device group
decompose:
	signoff sim $(SWEEPS) decompose

# Amplifier loop step, transient against the AC prediction
step:
	signoff sim $(SWEEPS) step

# Specification rows at the crossings of the supply, process and temperature ranges
crossings:
	signoff run $(CROSSINGS) -j $(JOBS) --out build/crossings

# 300 mismatch samples of start-up at tt and of low-voltage operation at slow_cold
mismatch:
	mkdir -p build/mismatch
	set -o pipefail; signoff sim $(CONFIG) startup --corner tt --samples 300 -j $(JOBS) --out build/mismatch/startup 2>&1 | tee build/mismatch/startup_tt.log
	set -o pipefail; signoff sim $(CONFIG) line --corner slow_cold --samples 300 -j $(JOBS) --out build/mismatch/line 2>&1 | tee build/mismatch/line_slow_cold.log
