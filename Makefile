# ============================================================================
#  Makefile    build, tests and sign-off of the receiver channel
# ============================================================================

BUILD      := build
COSIM_LIB  := $(BUILD)/cal_ctrl_cosim.so
RTL        := rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv
CORE_GDS   := $(BUILD)/gds/afe_core.gds
PYTHON_EXE ?= python3

.PHONY: all cosim layout picture test signoff check clean

all: cosim layout

cosim: $(COSIM_LIB)

layout: $(CORE_GDS)

picture: doc/afe_core.png

test:
	python3 -m pytest -q tests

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
