# ============================================================================
#  Makefile    build, tests and sign-off of the receiver channel
# ============================================================================

BUILD      := build
COSIM_LIB  := $(BUILD)/cal_ctrl_cosim.so
RTL        := rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv
CORE_GDS   := $(BUILD)/gds/afe_core.gds
PYTHON_EXE ?= python3

.PHONY: all cosim layout picture test flow signoff check crossings mismatch drift calibration channel plots clean

all: cosim layout

cosim: $(COSIM_LIB)

layout: $(CORE_GDS)

picture: doc/afe_core.png

test:
	python3 -m pytest -q tests

# stock OpenROAD flow of cal_ctrl on sky130hd, timed at slow and fast
flow:
	python3 flow/run.py $(BUILD)/flow

# every configuration in signoff/, the included limits files aside
signoff: cosim layout
	status=0; \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml) continue ;; esac; \
	    signoff run "$$config" || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: cosim layout test signoff

# ----------------------------------------------------------------------------
#  Long runs outside CI
# ----------------------------------------------------------------------------

CROSSINGS := ff_hot_low ss_cold_high ss_rc_low ff_rc_high
BENCHES   := ac noise step startup tia_op offset channel channel_fail channel_skip \
             threshold threshold_high power overload walk
JOBS      ?= $(shell nproc)

# each bench once at each crossing, no mismatch; every row it feeds is judged
crossings: cosim layout
	rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do for bench in $(BENCHES); do \
	    echo "$$bench $$corner"; done; done | \
	xargs -P $(JOBS) -n 2 sh -c 'signoff sim sweeps/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out $(BUILD)/crossings/$$0.$$1 > $(BUILD)/crossings/$$0.$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?" >> $(BUILD)/crossings/status.txt'
	cat $(BUILD)/crossings/*.log | grep -E '^(row|[a-z_]+ [a-z_]+:)' | sort > $(BUILD)/crossings/summary.txt
	sort $(BUILD)/crossings/status.txt; cat $(BUILD)/crossings/summary.txt

# dark trip code over 200 samples at tt and ff_hot, threshold over 30 at ss_cold
mismatch: cosim layout
	rm -rf $(BUILD)/mismatch && mkdir -p $(BUILD)/mismatch
	for corner in tt ff_hot; do \
	    signoff sim signoff/gratia.toml offset --corner $$corner --samples 200 \
	        --out $(BUILD)/mismatch/offset.$$corner > $(BUILD)/mismatch/offset.$$corner.log 2>&1 || exit 1; \
	    python3 -m gratia.spread $(BUILD)/mismatch/offset.$$corner/spec offset $$corner trip_code codes \
	        | tee -a $(BUILD)/mismatch/summary.txt; \
	done
	signoff sim signoff/gratia.toml threshold --corner ss_cold --samples 30 \
	    --out $(BUILD)/mismatch/threshold.ss_cold > $(BUILD)/mismatch/threshold.ss_cold.log 2>&1 || exit 1
	for figure in error_ua hysteresis_ua; do \
	    python3 -m gratia.spread $(BUILD)/mismatch/threshold.ss_cold/spec threshold ss_cold $$figure \
	        | tee -a $(BUILD)/mismatch/summary.txt; \
	done
	python3 -m gratia.spread $(BUILD)/mismatch/threshold.ss_cold/spec threshold ss_cold dark_trip_code codes \
	    | tee -a $(BUILD)/mismatch/summary.txt

# dark trip code of the 30 offset samples at tt, swept in temperature and supply
drift: cosim layout
	rm -rf $(BUILD)/drift && mkdir -p $(BUILD)/drift
	signoff sim signoff/gratia.toml offset --corner tt --samples 30 --at temp=-40,27,85 -j $(JOBS) \
	    --out $(BUILD)/drift/temp > $(BUILD)/drift/temp.log 2>&1 || exit 1
	signoff sim signoff/gratia.toml offset --corner tt --samples 30 --at vdd=1.62,1.8,1.98 -j $(JOBS) \
	    --out $(BUILD)/drift/vdd > $(BUILD)/drift/vdd.log 2>&1 || exit 1
	python3 -m gratia.drift $(BUILD)/drift/temp/spec tt temp 27 | tee $(BUILD)/drift/summary.txt
	python3 -m gratia.drift $(BUILD)/drift/vdd/spec tt vdd 1.8 | tee -a $(BUILD)/drift/summary.txt

# 200 noisy calibrations of the model fitted at ss_hot
calibration: layout
	rm -rf $(BUILD)/calibration
	signoff sim sweeps/calibration.toml spread --corner ss_hot --out $(BUILD)/calibration \
	    | tee $(BUILD)/calibration.log

# ----------------------------------------------------------------------------
#  Datasheet plots
# ----------------------------------------------------------------------------

SIGNOFF_SPEC   ?= $(BUILD)/signoff/gratia/spec
MISMATCH_SPECS ?= $(BUILD)/mismatch/offset.tt/spec $(BUILD)/mismatch/offset.ff_hot/spec
SIGNOFF_RUN    ?= last make check, on the commit checked out then
MISMATCH_RUN   ?= last make mismatch, on the commit checked out then

# the channel bench at tt, and its transient
channel: cosim layout
	rm -rf $(BUILD)/channel
	signoff sim signoff/gratia.toml channel --corner tt --out $(BUILD)/channel
	python3 -m gratia.plots transient $(BUILD)/channel/spec/channel/tt --out doc/channel_transient.png \
	    --run "make channel on commit $$(git rev-parse --short HEAD)"

# Drawn from the folders of earlier runs, which are not rerun here. The
# commit of such a run is not known to the recipe, so the caller names it in
# SIGNOFF_RUN and MISMATCH_RUN.
plots:
	python3 -m gratia.plots transimpedance $(SIGNOFF_SPEC) --out doc/transimpedance.png \
	    --run "$(SIGNOFF_RUN)"
	python3 -m gratia.plots histogram $(MISMATCH_SPECS) --out doc/trip_code_histogram.png \
	    --run "$(MISMATCH_RUN)"

$(CORE_GDS): layout/afe_core.py
	$(PYTHON_EXE) layout/afe_core.py

doc/afe_core.png: $(CORE_GDS) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$(CORE_GDS) -rd png=$@

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked in under that extension. Verilator still parses it as
# SystemVerilog.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_LIB) $(BUILD)/cal_ctrl_cosim_obj_dir
	mkdir -p $(BUILD)
	ln -sf ../rtl/cal_ctrl_cosim.sv $(BUILD)/cal_ctrl_cosim.v
	cd $(BUILD) && ngspice vlnggen -- --top-module cal_ctrl_cosim \
		cal_ctrl_cosim.v ../rtl/cal_ctrl.sv
	test -f $@

clean:
	rm -rf $(BUILD)
