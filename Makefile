SIGNOFF ?= signoff
CONFIG  := signoff/veetad.toml
RTL     := rtl/vt_seq.sv rtl/vt_sar.sv rtl/vt_dec.sv rtl/vt_ctrl.sv

JOBS    ?= 2

# -40 to 95 C in 15 K steps, then 105 C
SWEEP_TEMPS       ?= -40,-25,-10,5,20,35,50,65,80,95,105
CROSSINGS         ?= slow_hot fast_cold fast_hot_low slow_bcs fast_wcs
CROSSINGS_BENCHES ?= startup stab dac levels comparator shaper
SWEEP_OUT         ?= build/sweep
CROSSINGS_OUT     ?= build/crossings

.PHONY: all rtl test convert sweep trimmed crossings signoff clean

all: rtl

rtl: build/rtl/vt_ctrl.vvp

build/rtl/vt_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# The drawn core, from its Magic script into build/layout (vt_comp.gds, vt_core.gds).
PDK_ROOT ?= /opt/pdk
.PHONY: layout
layout:
	rm -f build/layout/vt_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vt_core.tcl < /dev/null
	test -s build/layout/vt_core.gds

# doc/vt_core.png, the picture of the drawn core, from KLayout's Python module
PYTHON_EXE ?= python3
.PHONY: picture
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/vt_core.gds doc/vt_core.png

test:
	tclsh tests/run.tcl; figures=$$?; \
	python3 -m unittest discover -s tests -p 'test_*.py' -v; procedures=$$?; \
	tclsh tests/logic_flow.tcl; logic=$$?; \
	test $$figures -eq 0 && test $$procedures -eq 0 && test $$logic -eq 0

# One whole-circuit run at 27 C, typical: prints each kept code and the temperature.
convert: rtl
	$(SIGNOFF) sim $(CONFIG) top --corner tt --out build/convert | tee build/convert.log
	tclsh benches/convert.tcl build/convert/spec/top/tt/top.log

# Whole-circuit runs at tt over the temperature range, one line a temperature.
# A temperature that gives no figures is printed as such and fails the target; so does a row
# that signoff sim finds missed at any temperature (its exit status).
sweep: rtl
	mkdir -p $(dir $(SWEEP_OUT))
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0 --at temp=$(SWEEP_TEMPS) -j $(JOBS) \
	  --out $(SWEEP_OUT) > $(SWEEP_OUT).log 2>&1; simulated=$$?; \
	tclsh benches/sweep.tcl $(SWEEP_OUT) $(SWEEP_TEMPS) > $(SWEEP_OUT).txt; tabulated=$$?; \
	cat $(SWEEP_OUT).txt; test $$simulated -eq 0 && test $$tabulated -eq 0

# Review case R1: the top bench at slow and fast with the corner's 25 C trim word from the
# model bench's search, against the model at the same word within 0.3 LSB.
TRIMMED_CORNERS ?= slow fast
TRIMMED_OUT     ?= build/trimmed
trimmed: rtl
	mkdir -p $(TRIMMED_OUT)
	SIGNOFF=$(SIGNOFF) tclsh benches/trimmed.tcl $(TRIMMED_OUT) "$(TRIMMED_CORNERS)" > $(TRIMMED_OUT).txt; \
	  judged=$$?; cat $(TRIMMED_OUT).txt; test $$judged -eq 0

# Each block's shortest bench at the corner crossings of benches/crossings.toml.
crossings:
	mkdir -p $(dir $(CROSSINGS_OUT))
	SIGNOFF=$(SIGNOFF) tclsh benches/crossings.tcl $(CROSSINGS_OUT) "$(CROSSINGS_BENCHES)" "$(CROSSINGS)" $(JOBS) \
	  > $(CROSSINGS_OUT).txt; tabulated=$$?; cat $(CROSSINGS_OUT).txt; test $$tabulated -eq 0

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# LOGIC AND FLOW
# vt_top and the conversion control; build/rtl/vt_ctrl.vvp stays vt_ctrl alone for d_cosim.
TOP_RTL    := $(RTL) rtl/vt_top.sv
LATCH_RTL  ?= $(TOP_RTL)
LATCH_TOP  ?= vt_top

.PHONY: logic latches flow

# The self-checking bench and the reset test, with their figures.
logic:
	tclsh tb/logic.tcl build/logic

# Fails if Yosys infers a latch, before or after mapping. read_slang turns an incomplete
# always_comb into a combinational loop instead of a latch, so check -assert fails on loops.
LATCH_CHECK = read_slang $(LATCH_RTL) --top $(LATCH_TOP); proc; \
  select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr; synth -top $(LATCH_TOP); \
  select -assert-none t:$$_DLATCH* t:$$_DLATCHSR* t:$$_SR_*; check -assert

latches:
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/latches.log -p '$(LATCH_CHECK)'

# The stock OpenROAD flow on vt_top and its sign-off timing; NUM_CORES defaults to nproc.
flow:
	tclsh flow/flow.tcl build/flow
