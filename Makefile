# -------------------------------------------------------------------
# Makefile  build, sign-off and datasheet targets of gmc_filter
# -------------------------------------------------------------------
# make check is what CI runs; make filter runs the filter bench at tt.
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RTL      := rtl/sar.sv rtl/sar_cosim.sv

OSDI     := build/gmc_cell.osdi build/gmc_master.osdi

# -------------------------------------------------------------------
# Build
# -------------------------------------------------------------------
# SAR for d_cosim, Verilog-A models, gm_cell's layout and merged extraction
all: build/sar_cosim.so build/gds/gm_cell.gds build/extracted/gm_cell_reduced.spice $(OSDI)

build/%.osdi: models/%.va
	mkdir -p build
	openvaf $< -o $@

# Verilator through ngspice's vlnggen: Icarus's libvvp can't run a second analysis in one deck
# (the filter bench's .op/.ac/.noise after its transient). vlnggen names its library after a
# source ending in .v; with .sv sources it writes '.so'.
build/sar_cosim.so: $(RTL)
	rm -rf build/vlnggen && mkdir -p build/vlnggen
	cd build/vlnggen && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f build/vlnggen/.so || { cat build/vlnggen/vlnggen.log; exit 1; }
	mv build/vlnggen/.so $@

gds: build/gds/gm_cell.gds

build/gds/gm_cell.gds: tools/draw_gm_cell.py
	$(KLAYOUT_PYTHON) tools/draw_gm_cell.py

# gm_cell's extraction as the filter simulates it: fingers merged, couplings under 1 fF grounded
extracted: build/extracted/gm_cell_reduced.spice

build/extracted/gm_cell_merged.spice: build/gds/gm_cell.gds tools/merge_fingers.py signoff/gm_cell.toml
	signoff extract signoff/gm_cell.toml gm_cell
	$(PYTHON) tools/merge_fingers.py build/extracted/gm_cell.spice $@

build/extracted/gm_cell_reduced.spice: build/extracted/gm_cell_merged.spice tools/ground_couplings.py
	$(PYTHON) tools/ground_couplings.py $< $@ 1e-15

# the replica's estimated wire loads (committed), from the drawn cell's extraction
wires: build/extracted/gm_cell_merged.spice
	$(PYTHON) tools/gm_wires.py $< cells/gm_wires.sp

# -------------------------------------------------------------------
# Datasheet
# -------------------------------------------------------------------
# The filter's plots come from a filter run at tt: by default the one that `make signoff` or CI
# leaves; PLOT_SOURCE names that run in each plot's footer.
FILTER_RUN  ?= build/signoff/gmc_filter/spec/filter/tt
PLOT_SOURCE ?= filter bench, tt, schematic ($(FILTER_RUN))

SWEEP_SOURCE ?= model, make sweeps at the four corners

plots: doc/plots/gm_cell_layout.png filter-plots model-plots

doc/plots/gm_cell_layout.png: build/gds/gm_cell.gds tools/plot_gm_cell_layout.py
	$(KLAYOUT_PYTHON) tools/plot_gm_cell_layout.py

filter-plots:
	$(PYTHON) tools/plot_filter.py $(FILTER_RUN) doc/plots "$(PLOT_SOURCE)"

# from the CSV files of make sweeps
model-plots:
	$(PYTHON) tools/plot_model.py build/model_sweep doc/plots "$(SWEEP_SOURCE)"

# model sweeps over all 64 codes and f_clk 9 to 11 MHz, outside CI
CORNERS := tt ss_cold ss_hot ff_cold

sweeps: all
	rm -rf build/model_sweep
	for c in $(CORNERS); do \
	  signoff sim signoff/gmc_filter.toml model_sweep --corner $$c --samples 0 \
	    --out build/signoff/model_sweep_$$c || exit 1; \
	done
	head -n 100 build/model_sweep/*.csv

# -------------------------------------------------------------------
# SAR through the stock flow
# -------------------------------------------------------------------
# The SAR's flow, always from a clean work folder because the flow's own Makefile does not remake
# synthesis after a change of the SDC or config.mk; the bench sar_flow runs it in its own folder.
# LVS is left out: the flow's make lvs stops in KLayout's netlist reader, which takes the CDL
# separator ' / ' in the platform CDL's spare-cell macro for a seventh pin of conb_1 (six pins).
FLOW_WORK  ?= build/flow
FLOW_CORES ?= 2
FLOW_MAKE   = $(MAKE) -s --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
              WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)
FLOW_OUT    = $(abspath $(FLOW_WORK))/results/sky130hd/sar/base

flow:
	test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) finish drc > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }

# the routed SAR as kit-cell SPICE, for the design bench sar_power
sar-spice: build/sar/sar.spice

build/sar/sar.spice: rtl/sar.sv flow/config.mk flow/sar.sdc tools/sar_spice.py
	$(MAKE) flow
	$(FLOW_MAKE) $(FLOW_OUT)/6_final.cdl >> $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	mkdir -p build/sar
	$(PYTHON) tools/sar_spice.py $(FLOW_OUT)/6_final.cdl $@

# -------------------------------------------------------------------
# Set-up, tests and sign-off
# -------------------------------------------------------------------
setup:
	bash tools/setup.sh

test:
	$(PYTHON) -m pytest -q tests

filter: setup all
	signoff sim signoff/gmc_filter.toml filter --corner tt --samples 0

# gm_cell's offset and G shifts under threshold gradients, on the schematic at the drawn centroids
gradient: setup build/gds/gm_cell.gds
	signoff sim signoff/gmc_filter.toml gm_gradient --schematic --corner tt --samples 0

signoff: all
	signoff run signoff/gm_cell.toml
	signoff run signoff/gmc_filter.toml

# CI: both sign-off runs, then the open items. gm_cell's checks (DRC, LVS, its G bench) run on
# two cores beside the filter's first wave of simulations; their report follows the filter's.
check: setup test all
	status=0; signoff run -j 2 signoff/gm_cell.toml > build/gm_cell_signoff.log 2>&1 & cell=$$!; \
	signoff run signoff/gmc_filter.toml || status=$$?; \
	wait $$cell || status=$$?; cat build/gm_cell_signoff.log; \
	echo "== signoff/pending: the rows and parts not met or not built yet"; \
	cat signoff/pending; exit $$status

.PHONY: all gds extracted wires plots filter-plots model-plots sweeps setup test filter gradient signoff check flow sar-spice
