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

.PHONY: all rtl typical check test signoff sizing crossings corners mismatch layout model datasheet clean \
        records records-storage records-shifters records-iramp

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
	signoff sim $(CONFIG) conversion --corner tt --samples $(SEEDS) -j $(CORES) --out build/mismatch; \
	status=$$?; \
	$(PYTHON) -m corvid_ramp.mismatch build/mismatch $$(git rev-parse --short HEAD) \
	    > doc/records/mismatch.md.new && mv doc/records/mismatch.md.new doc/records/mismatch.md \
	    && exit $$status

sizing:
	$(PYTHON) -m corvid_ramp.sizing sweep
	$(PYTHON) -m corvid_ramp.sizing show > sizing/operating_points.txt

# ------------------------------------------------------------------ recorded runs
# Two simulations at a time. Each table names the commit that its runs were
# made from, which is noted before they start.
RECORDS := build/records
SIM     := signoff sim -j 2 $(CONFIG)

records: records-storage records-shifters records-iramp

records-storage:
	mkdir -p $(RECORDS) && git describe --always --dirty > $(RECORDS)/storage.commit
	$(SIM) storage --corner tt,slow_cold,fast_hot --out $(RECORDS)/storage
	$(PYTHON) -m corvid_ramp.records_tables storage doc/records/storage_step.md \
	    storage=$(RECORDS)/storage commit=$(RECORDS)/storage.commit

records-shifters: rtl
	mkdir -p $(RECORDS) && git describe --always --dirty > $(RECORDS)/shifters.commit
	$(SIM) level_up --corner slow_cold --at vdd=3.63 --out $(RECORDS)/level_up_crossing
	$(SIM) level_up --corner tt --out $(RECORDS)/level_up_tt
	signoff sim -j 2 records/records.toml dvdd_absent --corner tt,slow_cold,fast_hot --out $(RECORDS)/dvdd_absent
	$(PYTHON) -m corvid_ramp.records_tables shifters doc/records/level_shifters.md \
	    level_up_crossing=$(RECORDS)/level_up_crossing level_up_tt=$(RECORDS)/level_up_tt \
	    dvdd_absent=$(RECORDS)/dvdd_absent commit=$(RECORDS)/shifters.commit

records-iramp: rtl
	mkdir -p $(RECORDS) && git describe --always --dirty > $(RECORDS)/iramp.commit
	signoff sim -j 2 records/records.toml iramp_probe --corner tt,slow_cold --out $(RECORDS)/iramp_probe
	$(PYTHON) -m corvid_ramp.records_tables iramp doc/records/iramp_probe.md \
	    iramp_probe=$(RECORDS)/iramp_probe commit=$(RECORDS)/iramp.commit

# ------------------------------------------------------------------ tests and sign-off
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

# ------------------------------------------------------------------ crossed and locked corners
# The crossings take about two CPU-hours; CROSSINGS_JOBS sets the parallel runs.
crossings: rtl
	$(PYTHON) -m corvid_ramp.crossed_corners config
	$(PYTHON) -m corvid_ramp.crossed_corners run

corners: rtl
	$(PYTHON) -m corvid_ramp.crossed_corners corners

# ------------------------------------------------------------------ not built yet
layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
