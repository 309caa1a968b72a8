# ------------------------------------------------------------------------------
# Makefile  dabsar build, benches and sign-off
# ------------------------------------------------------------------------------

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
FLOW_HOME    ?= /opt/orfs/flow
export PDK_ROOT
export PDK   := ihp-sg13g2
export TMPDIR := /tmp

PYTHON       ?= python3
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS        := sar_tgsw sar_cdac sar_drv sar_comp
NETLISTS     := $(CELLS:%=build/cells/%.spice)
CONFIG       := signoff/dabsar.toml

STDCELL_LIB  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL          := rtl/sar_ctrl.sv rtl/sar_cosim.sv

.PHONY: all netlist cosim synth layouts logic typical clock-threshold corners crossings core model test clean

all: netlist cosim synth layouts

# ---- leaf cells: xschem to SPICE ---------------------------------------------
# xschem comments out the top .subckt line; it is restored so that the
# netlist can be included as it is, and the closing .end is dropped.
netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells/raw $< >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/cells/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# ---- logic: d_cosim library, synthesis, SPICE netlist ------------------------
# vlnggen names its output after a .v argument, so .sv sources leave a hidden
# ./.so behind; ngspice exits 0 even when Verilator fails, so the move checks it.
cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/sar_cosim.sv ../../rtl/sar_ctrl.sv > vlnggen.log 2>&1 && mv .so sar_cosim.so

synth: build/syn/sar_ctrl.spice

build/syn/sar_ctrl.spice: rtl/sar_ctrl.sv syn/sar_ctrl.ys scripts/netlist_spice.py
	mkdir -p build/syn
	ln -sf $(STDCELL_LIB) build/syn/stdcell.lib
	yosys -q -l build/syn/sar_ctrl.log -s syn/sar_ctrl.ys
	$(PYTHON) scripts/netlist_spice.py build/syn/sar_ctrl.json $@

# vvp exits 0 whatever the checks say, so its closing line is read
logic: rtl/sar_ctrl.sv tests/logic/tb_sar_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_sar_ctrl.vvp tests/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv
	vvp -n build/logic/tb_sar_ctrl.vvp | tee build/logic/tb_sar_ctrl.log
	tail -n 1 build/logic/tb_sar_ctrl.log | grep -q '^[0-9]* passed, 0 failed$$'

# ---- benches ------------------------------------------------------------------
CONVERSION_RUNS := build/signoff/dabsar.sim.conversion/spec/conversion

typical: netlist cosim layouts
	signoff sim $(CONFIG) conversion --corner tt --samples 0
	$(PYTHON) -m dabsar.measure table $(CONVERSION_RUNS)/tt/run.log

# The logic samples DEC on the rising clock, so the codes must not depend on
# where the bridge puts that edge.
clock-threshold: netlist cosim layouts
	@# the codes must match; the residue is read at the bridge's clock edge, so it moves by microvolts
	for threshold in 0.3 0.7; do \
	  signoff sim $(CONFIG) conversion --corner tt --samples 0 --at clk_th=$$threshold || exit 1; \
	  $(PYTHON) -m dabsar.measure table $(CONVERSION_RUNS)/tt_clk_th_$$threshold/run.log \
	    > build/clock_threshold_$$threshold.txt || exit 1; \
	  awk 'NR > 1 && NF == 5 {print $$1, $$2, $$4}' build/clock_threshold_$$threshold.txt \
	    > build/clock_threshold_$$threshold.codes; \
	  test $$(wc -l < build/clock_threshold_$$threshold.codes) -eq 6 || exit 1; \
	done
	diff build/clock_threshold_0.3.codes build/clock_threshold_0.7.codes && echo "codes equal at 0.3 and 0.7 of vdd"

CORNER_BENCHES := conversion cdac drift comp_noise comp_delay comp_psr comp_offset comp_memory

corners: netlist cosim layouts
	-signoff sim $(CONFIG) $(CORNER_BENCHES) --corner tt,ss_cold,ff_hot

# Each block's shortest bench at the crossings of the ranges, once and outside
# CI; the results are kept in the design notes.
CROSSINGS        := slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives
CROSSING_BENCHES := cdac drift comp_noise comp_delay

crossings: netlist cosim layouts
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0

# ---- leaf layouts --------------------------------------------------------------
# Every drawn leaf has its Magic script in layout/ and its own configuration of
# kind analog. Magic exits 0 when a script stops on an error, so the GDS is
# removed first and must exist again afterwards.
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN        := $(CELLS)
LAYOUTS      := $(DRAWN:%=build/layout/%.gds)

layouts: $(LAYOUTS)

# the layout plots must not remove the GDS they are drawn from
.SECONDARY: $(LAYOUTS)

core: netlist layouts
	for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml --only drc,lvs,pex -j 1 || exit 1; \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/$*.log"; exit 1; }

doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

# ---- model -------------------------------------------------------------------
# SNDR of the model and the analysis against comparator noise, printed and
# plotted to doc/sndr_vs_noise.png; ARGS='--nsr 0,1,2,3' picks the repeat counts.
model:
	$(PYTHON) -m dabsar.model $(ARGS)

# ---- input dither demonstration and datasheet ---------------------------------
# Outside CI. Each noise level is one run of the converter on transistors, and
# the runs go one at a time to keep to one core.
SR_NOISE   := 0,0.3,1.6
SR_COMMAND := signoff sim $(CONFIG) sr_demo --corner tt --samples 0 --at noise_lsb8=$(SR_NOISE) -j 1
SR_RUNS    := build/signoff/dabsar.sim.sr_demo/spec/sr_demo

.PHONY: sr-demo datasheet

sr-demo: netlist cosim layouts
	$(SR_COMMAND)
	$(PYTHON) -m dabsar.dither report $(SR_RUNS) --command "$(SR_COMMAND)"

# Reads the last sign-off in build/signoff; make model draws doc/sndr_vs_noise.png.
datasheet: doc/sar_comp_layout.png doc/sar_cdac_layout.png
	$(PYTHON) scripts/datasheet.py

# ---- sign-off and tests --------------------------------------------------------
# The configurations, the rule script and pytest run side by side, each into its
# own log, printed in turn.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TEST_LOGS       := $(SIGNOFF_CONFIGS:signoff/%.toml=build/%.signoff.log) build/kit_rules.log build/pytest.log

test: all logic
	@status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	{ for cell in $(DRAWN); do $(PYTHON) rules/kit_rules.py build/layout/$$cell.gds $$cell || exit 1; done; } > build/kit_rules.log 2>&1 & pids="$$pids $$!"; \
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(TEST_LOGS); \
	exit $$status

clean:
	rm -rf build
