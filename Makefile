# ==============================================================================
# Makefile : build, benches and sign-off of corvid-ramp
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/corvid_ramp.toml
VIN     ?= 0.75
LOGIC   := build/rtl/corvid_cosim.so
# the wake-up bench holds the ramp in reset for 1.5 us to see it settle
LONG    := build/rtl/corvid_cosim_long.so
RTL     := rtl/corvid_cosim.v rtl/corvid_logic.sv
# make mismatch: seeds, benches at once and ngspice runs inside each bench
SEEDS   ?= 10
CORES   ?= 2
export CORVID_JOBS ?= 4

export PYTHONPATH := $(CURDIR)/python

.PHONY: all rtl typical mismatch check test signoff sizing corners layout model datasheet clean

all: rtl

# ------------------------------------------------------------------ logic for d_cosim
rtl: $(LOGIC) $(LONG)

$(LOGIC): $(RTL)
	rm -rf build/rtl/short && mkdir -p build/rtl/short
	cd build/rtl/short && ngspice vlnggen $(addprefix ../../../,$(RTL)) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	test -f build/rtl/short/corvid_cosim.so || { tail -20 build/rtl/short/vlnggen.log; exit 1; }
	cp build/rtl/short/corvid_cosim.so $@

$(LONG): $(RTL)
	rm -rf build/rtl/long && mkdir -p build/rtl/long
	cd build/rtl/long && ngspice vlnggen +define+CORVID_SETTLE_CYCLES=1200 $(addprefix ../../../,$(RTL)) \
	    > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f build/rtl/long/corvid_cosim.so || { tail -20 build/rtl/long/vlnggen.log; exit 1; }
	cp build/rtl/long/corvid_cosim.so $@

# ------------------------------------------------------------------ benches
typical: rtl
	VIN=$(VIN) signoff sim $(CONFIG) typical --corner tt

# The table is written even when a seed fails, and make then fails with signoff.
mismatch: rtl
	mkdir -p doc/records
	commit=$$(git rev-parse --short HEAD); \
	signoff sim $(CONFIG) conversion --corner tt --samples $(SEEDS) -j $(CORES) --out build/mismatch; \
	status=$$?; \
	$(PYTHON) -m corvid_ramp.mismatch build/mismatch $$commit \
	    > doc/records/mismatch.md.new && mv doc/records/mismatch.md.new doc/records/mismatch.md \
	    && exit $$status

sizing:
	$(PYTHON) -m corvid_ramp.sizing sweep
	$(PYTHON) -m corvid_ramp.sizing show > sizing/operating_points.txt

# ------------------------------------------------------------------ tests and sign-off
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

# ------------------------------------------------------------------ not built yet
corners layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
