# limber-flop: layout views, characterisation, sign-off and tests
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

CELLS := limber_inv_1 limber_tap_1 limber_fill_1 limber_dff_1 limber_dly4_1 limber_sdcff_1
TYPICAL_LIB := lib/limber_tt_025C_1v80.lib

.PHONY: all views pcells bench extract char lib verilog bench-char update-views test \
        signoff-pcells signoff-limber check clean char-kit datasheet clocking-study

all: views pcells bench lib verilog block

# LAYOUT VIEWS
views:
	$(PYTHON) -m limber.build site
	$(PYTHON) -m limber.build cells $(CELLS)

pcells:
	$(PYTHON) -m limber.build pcells

bench:
	$(PYTHON) -m limber.build bench benches/pcell_fets.sp

# CHARACTERISATION
extract: views
	signoff extract signoff/limber.toml

char: extract
	$(PYTHON) -m limber.char

lib: char
	$(PYTHON) -m limber.liberty build/lib

# The models are made from the committed typical Liberty, so that they change
# only when lib/ does; signoff's rebuilt check holds lib/ to build/lib.
verilog:
	$(PYTHON) -m limber.verilog $(TYPICAL_LIB) build/verilog

# CPU seconds of each kind of trial, a cell and corner, beside doc/bench_char_before.json.
bench-char: extract
	$(PYTHON) -m limber.char
	$(PYTHON) -m limber.char.bench

# The kit's cells, extracted from its own GDS and measured on our bench, for the datasheet.
char-kit:
	signoff extract signoff/kit.toml
	$(PYTHON) -m limber.char --kit

# Not part of CI. Commit the code first, so that the page names a commit that holds it.
datasheet: char char-kit
	$(PYTHON) -m limber.datasheet

# The schematic runs that chose limber_sdcff_1's clocking; not part of CI.
clocking-study:
	$(PYTHON) -m limber.clocking_study

# Copies the rebuilt LEF and Liberty over the committed views, to be run before a commit.
update-views: views lib
	cp build/lef/limber_site.lef $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	mkdir -p lib && cp build/lib/*.lib lib/
	$(PYTHON) -m limber.verilog $(TYPICAL_LIB) verilog
	$(PYTHON) -m limber.verilog $(TYPICAL_LIB) build/verilog

# ROUTED BLOCK
include block/block.mk

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff-pcells: pcells bench
	signoff run signoff/pcells.toml

# Judges what the build left in build/, so run `make all` first.
signoff-limber:
	signoff run signoff/limber.toml

check: all
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff-pcells || status=1; \
	$(MAKE) --no-print-directory signoff-limber || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
