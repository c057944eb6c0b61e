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
# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder, so every KLayout run gets a folder of its own:
# the planted faults build their copies at the same time.
gds:
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp klayout -zz -r layout/velin_core.py; \
	status=$$?; rm -rf $$tmp; exit $$status

# Verilog-A model, for the model bench
# Compiled for a generic CPU, because OpenVAF tunes for the build machine by default.
osdi: build/osdi/velin_ref.osdi

build/osdi/velin_ref.osdi: model/velin_ref.va
	mkdir -p build/osdi
	openvaf --target_cpu generic -o $@ $<

# Picture of the drawn core for doc/
png:
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp klayout -zz -rd png=doc/velin_core_layout.png -r layout/velin_core.py; \
	status=$$?; rm -rf $$tmp; exit $$status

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

.PHONY: decompose step crossings mismatch datasheet ramps tc-mismatch vref-mismatch

# PSRR at 1 kHz split by device group
decompose:
	signoff sim $(SWEEPS) decompose

# Amplifier loop step, transient against the AC prediction
step:
	signoff sim $(SWEEPS) step

# Specification rows at the crossings of the supply, process and temperature ranges
crossings:
	signoff run $(CROSSINGS) -j $(JOBS) --out build/crossings

# Supply ramps of 10 us to 10 ms and sags to 0.9 to 0.6 V at every corner
# and crossing, and the slowest of them over 6 mismatch samples, schematic
RAMPS := sweeps/velin_ramps.toml

ramps:
	mkdir -p build/ramps
	set -o pipefail; signoff run $(RAMPS) -j $(JOBS) --out build/ramps/run 2>&1 | tee build/ramps/ramps.log

# Per-part TC (30 samples) at the three corners and the two crossings of
# CI, and VREF (100 samples) at the two crossings, schematic. A sample that
# fails is listed in the table with its reason.
PARTS := sweeps/velin_parts.toml

PART_CORNERS := tt slow_cold fast_hot ff_res_wcs ss_res_bcs_hot

tc-mismatch: setup gds
	mkdir -p build/parts
	set -o pipefail; status=0; for corner in $(PART_CORNERS); do \
		signoff sim $(PARTS) tc --corner $$corner --samples 30 -j $(JOBS) --out build/parts/tc_$$corner 2>&1 \
			| tee build/parts/tc_$$corner.log || status=1; done; \
	$(PYTHON) -m velin.samples $(foreach corner,$(PART_CORNERS),build/parts/tc_$(corner)/spec/tc) \
		--figures tc_ppm tc_045_ppm --above 100 --out build/parts/tc.md; exit $$status

vref-mismatch: setup gds
	mkdir -p build/parts
	set -o pipefail; status=0; for corner in ff_res_wcs ss_res_bcs_hot; do \
		signoff sim $(PARTS) vref --corner $$corner --samples 100 -j $(JOBS) --out build/parts/vref_$$corner 2>&1 \
			| tee build/parts/vref_$$corner.log || status=1; done; \
	$(PYTHON) -m velin.samples build/parts/vref_ff_res_wcs/spec/vref build/parts/vref_ss_res_bcs_hot/spec/vref \
		--figures vref_075_v vref_045_v --out build/parts/vref.md; exit $$status

# 300 mismatch samples of start-up at tt and of low-voltage operation at slow_cold
mismatch:
	mkdir -p build/mismatch
	set -o pipefail; signoff sim $(CONFIG) startup --corner tt --samples 300 -j $(JOBS) --out build/mismatch/startup 2>&1 | tee build/mismatch/startup_tt.log
	set -o pipefail; signoff sim $(CONFIG) line --corner slow_cold --samples 300 -j $(JOBS) --out build/mismatch/line 2>&1 | tee build/mismatch/line_slow_cold.log

# Datasheet runs, each into its own folder under build/datasheet with the
# command, commit, exit status and run time beside it, then the plots and the
# table of doc/datasheet. A failed run does not stop the others; the
# datasheet script marks it and exits non-zero.
DATASHEET := build/datasheet
DATASHEET_CONFIG := sweeps/velin_datasheet.toml

define datasheet_run
	mkdir -p $(DATASHEET)
	set -o pipefail; start=$$(date +%s); \
	signoff sim $(2) --out $(DATASHEET)/$(1) -j $(JOBS) 2>&1 | tee $(DATASHEET)/$(1).log; \
	status=$$?; \
	printf 'command = "signoff sim %s"\ncommit = "%s"\nstatus = %d\nseconds = %d\n' '$(2)' \
		"$$(git describe --always --dirty)" $$status $$(( $$(date +%s) - start )) > $(DATASHEET)/$(1)/run.toml
endef

datasheet: setup gds
	$(call datasheet_run,tc,$(CONFIG) tc)
	$(call datasheet_run,tc_crossings,signoff/velin_crossings.toml tc)
	$(call datasheet_run,psrr,$(CONFIG) psrr)
	$(call datasheet_run,stb,$(CONFIG) stb)
	$(call datasheet_run,tt,$(CONFIG) startup rsel --corner tt --samples 30)
	$(call datasheet_run,noise,$(DATASHEET_CONFIG) noise)
	$(call datasheet_run,powerdown,$(DATASHEET_CONFIG) powerdown)
	$(call datasheet_run,idd_vdd,$(DATASHEET_CONFIG) idd_vdd --corner tt)
	$(call datasheet_run,load,$(DATASHEET_CONFIG) load)
	$(PYTHON) -m velin.datasheet $(DATASHEET)
