# ---------------------------------------------------------------------------
# Makefile : build, test and sign-off targets of the KAMRAM macro
# ---------------------------------------------------------------------------
TCLSH ?= tclsh

.PHONY: all generate seq layout plot build check-generated centroid test signoff function flow plots leakage crossings read_split_mismatch power clean

all: build

# ----------------------------------------------------------------- build
generate:
	$(TCLSH) scripts/gen_core.tcl
	$(TCLSH) scripts/gen_stimulus.tcl

seq:
	$(TCLSH) scripts/build_seq.tcl

layout:
	$(TCLSH) scripts/layout.tcl

plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/kamram_slice.gds doc/kamram_slice.png

build: generate seq layout

# ----------------------------------------------------------------- tests
check-generated: generate
	$(TCLSH) tests/generated_test.tcl

centroid: layout
	$(PYTHON_EXE) scripts/centroid_check.py build/gds/kamram_slice.gds

test: build check-generated
	$(TCLSH) tests/snm_test.tcl
	$(TCLSH) tests/crossings_test.tcl
	$(TCLSH) tests/model_test.tcl
	$(TCLSH) tests/power_test.tcl
	$(TCLSH) tests/seq/readers_test.tcl
	$(TCLSH) tests/plots_test.tcl
	$(TCLSH) tests/centroid_test.tcl
	$(TCLSH) scripts/signoff_all.tcl

# ----------------------------------------------------------------- runs
function: build
	signoff sim signoff/kamram.toml macro_rw --corner tt --samples 0

flow:
	$(TCLSH) flow/run.tcl build/flow

plots: build
	$(TCLSH) scripts/plots.tcl

leakage: build
	$(TCLSH) scripts/leakage.tcl

crossings: build
	$(TCLSH) scripts/crossings.tcl crossings

read_split_mismatch: build
	$(TCLSH) scripts/crossings.tcl mismatch

power: build
	signoff sim benches/power/power.toml power --corner tt
	@cat build/signoff/power.sim.power/spec/power/tt/power_table.txt

clean:
	rm -rf build
