# Renvik: build the views, run the tests and sign off.
# `make` builds the views of the default cell; `make test` passes the tests (README).

CELL ?= pair
# The cargo target folder is relative, so that a planted fault, which runs in a copy of the project and its build,
# compiles its patch into its own copy and never into the binary that the other targets use.
export CARGO_TARGET_DIR ?= build/cargo
RENVIK := $(CARGO_TARGET_DIR)/release/renvik
SIGNOFF_JOBS ?= $(shell nproc)

GDS ?= build/comparator/comparator.gds
PYTHON_EXE ?= python3
TRIM_RUN ?= build/signoff/comparator/spec/trim/tt

.PHONY: all build views renvik cargo-test test signoff-pair signoff-comparator lock clean check-guard test-guard test-benches wiring \
	trim-curve check-trim-curve

all: views

renvik:
	cargo build --release --locked

build: renvik
	$(RENVIK) build $(CELL) --build build

# The committed views are copies of the built ones; signoff's rebuilt check holds them equal.
views: build
	mkdir -p views/$(CELL)
	cp build/$(CELL)/$(CELL).spice build/$(CELL)/$(CELL).lef views/$(CELL)/

cargo-test:
	cargo test --release --locked

signoff-pair:
	$(MAKE) build CELL=pair
	signoff run signoff/pair.toml -j $(SIGNOFF_JOBS)

# SIGNOFF OPEN (exit 0) means that every failing item is on signoff/pending; renvik pending then checks the
# project's own keys against the run's report.
signoff-comparator:
	$(MAKE) build CELL=comparator
	$(MAKE) check-guard GDS=build/comparator/comparator.gds
	signoff run signoff/comparator.toml -j $(SIGNOFF_JOBS)
	PYTHON_EXE=$(PYTHON_EXE) $(RENVIK) pending

# The guard-ring rule (architecture section 6) on a built layout; a gap fails with the rule's gap verdict line.
check-guard:
	$(PYTHON_EXE) rules/guard_ring.py $(GDS)

test-guard:
	$(PYTHON_EXE) tests/guard_ring_test.py

# The bench bodies on a behavioural comparator (architecture section 7), the trim curve's writer and the energy
# breakdown's runner.
test-benches:
	python3 tests/bench_test.py
	python3 tests/trim_curve_test.py
	python3 tests/energy_breakdown_test.py
	python3 tests/trim_charge_test.py

# The trim curve's view and the offset deck's include, both from the trim bench's run at tt; a refused curve
# writes neither.
trim-curve:
	mkdir -p views/comparator
	$(PYTHON_EXE) char/trim_curve.py --csv $(TRIM_RUN)/trim_curve.csv --view views/comparator/trim_curve.csv \
		--include tb/comparator/trim_curve.inc

# The sign-off run's trim curve at tt against the committed view; a code more than 0.3 mV off, or a run or view
# that can't be read, fails with its line.
check-trim-curve:
	$(PYTHON_EXE) char/trim_curve.py --check $(TRIM_RUN) --view views/comparator/trim_curve.csv

# Each net's wiring in the netlist that the comparator's sign-off extracted; a missing netlist fails.
wiring: renvik
	$(RENVIK) wiring build/signoff/comparator/netlists/comparator.spice

# The curve's check reads signoff-comparator's run, so it follows it in the recipe, never beside it under -j.
test: cargo-test test-guard test-benches signoff-pair signoff-comparator
	$(MAKE) check-trim-curve
	$(MAKE) wiring

# Copies the lead's locked files; signoff/pending is the project's own, narrowed copy.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
