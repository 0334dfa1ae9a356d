# limber-flop: layout views, sign-off and tests
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

CELLS := limber_inv_1 limber_tap_1 limber_fill_1

.PHONY: all views pcells bench update-views test signoff-pcells signoff-limber check clean

all: views pcells bench

# LAYOUT VIEWS
views:
	$(PYTHON) -m limber.build site
	$(PYTHON) -m limber.build cells $(CELLS)

pcells:
	$(PYTHON) -m limber.build pcells

bench:
	$(PYTHON) -m limber.build bench benches/pcell_fets.sp

# Copies the rebuilt LEF over the committed views, to be run before a commit.
update-views: views
	cp build/lef/limber_site.lef $(foreach c,$(CELLS),build/lef/$(c).lef) lef/

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff-pcells: pcells bench
	signoff run signoff/pcells.toml

signoff-limber: views
	signoff extract signoff/limber.toml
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
