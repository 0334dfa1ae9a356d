# ROUTED BLOCK
# Including this file leaves the default goal as it was.
BLOCK_DEFAULT_GOAL := $(.DEFAULT_GOAL)

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
BLOCK_LIBERTY ?= build/lib/limber_tt_025C_1v80.lib
BLOCK_THREADS ?= 2
BLOCK_RUN := build/block/row_block
BLOCK_CELLS ?= $(CELLS)
BLOCK_TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: block

# Each step prints the end of its log when it fails.
block: views
	@test -f "$(BLOCK_LIBERTY)" || { echo "block: no Liberty at $(BLOCK_LIBERTY) (make lib, or set BLOCK_LIBERTY)" >&2; exit 1; }
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)/magic

	@echo "== block: synthesis"
	@TMPDIR=/tmp LIBERTY="$(BLOCK_LIBERTY)" RUN_DIR=$(BLOCK_RUN) \
	  yosys -q -l $(BLOCK_RUN)/yosys.log -c block/synth.tcl > $(BLOCK_RUN)/yosys.out 2>&1 \
	  || { tail -n 30 $(BLOCK_RUN)/yosys.log $(BLOCK_RUN)/yosys.out; exit 1; }

	@echo "== block: floorplan, place and route"
	@distance=$$($(PYTHON) block/tap_distance.py) || exit 1; \
	  RUN_DIR=$(BLOCK_RUN) LIBERTY="$(BLOCK_LIBERTY)" TAP_DISTANCE=$$distance ROW_CELLS="$(BLOCK_CELLS)" \
	  PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) THREADS=$(BLOCK_THREADS) \
	  openroad -no_init -no_splash -exit -log $(BLOCK_RUN)/openroad.log block/flow.tcl \
	  > $(BLOCK_RUN)/openroad.out 2>&1 \
	  || { tail -n 30 $(BLOCK_RUN)/openroad.out; exit 1; }
	@$(PYTHON) block/drt_check.py $(BLOCK_RUN)/drt.count $(BLOCK_RUN)/drt.rpt

	@echo "== block: GDS"
	@cd $(BLOCK_RUN)/magic && \
	  CELL_GDS_DIR=$(abspath build/gds) TECH_LEF=$(BLOCK_TECH_LEF) ROW_CELLS="$(BLOCK_CELLS)" \
	  DEF=$(abspath $(BLOCK_RUN)/row_block.def) GDS=$(abspath $(BLOCK_RUN)/row_block.gds) \
	  magic -dnull -noconsole -rcfile $(BLOCK_MAGICRC) $(abspath block/gds.tcl) \
	  < /dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	@for file in row_block.odb row_block.def row_block.gds figures.txt; do \
	  test -s $(BLOCK_RUN)/$$file || { echo "block: $(BLOCK_RUN)/$$file was not written" >&2; exit 1; }; \
	done
	@cat $(BLOCK_RUN)/figures.txt

.DEFAULT_GOAL := $(BLOCK_DEFAULT_GOAL)
