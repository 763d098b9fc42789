# ---------------------------------------------------------------------------
# Makefile : build, test and sign-off targets of the KAMRAM macro
# ---------------------------------------------------------------------------
TCLSH ?= tclsh

.PHONY: all generate seq build check-generated test signoff function leakage clean

all: build

# ----------------------------------------------------------------- build
generate:
	$(TCLSH) scripts/gen_core.tcl
	$(TCLSH) scripts/gen_stimulus.tcl

seq:
	$(TCLSH) scripts/build_seq.tcl

build: generate seq

# ----------------------------------------------------------------- tests
check-generated: generate
	$(TCLSH) tests/generated_test.tcl

test: build check-generated
	$(TCLSH) tests/snm_test.tcl
	$(TCLSH) scripts/signoff_all.tcl

# ----------------------------------------------------------------- runs
function: build
	signoff sim signoff/kamram.toml macro_rw --corner tt --samples 0

leakage: build
	$(TCLSH) scripts/leakage.tcl

clean:
	rm -rf build
