ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT ?= klayout
TCLSH ?= tclsh

GDS := build/gds/wakeup_fe.gds
TABLES := build/gmid/complete
SIZING := build/sizing/sizing.csv

.PHONY: all tables sizing design layout test signoff clean

all: tables sizing layout

tables: $(TABLES)

$(TABLES): bin/wake lib/wake/pkgIndex.tcl lib/wake/ngspice.tcl lib/wake/gmid.tcl
	@rm -f $@
	$(TCLSH) bin/wake tables
	@touch $@

sizing: $(SIZING)

$(SIZING): $(TABLES) bin/wake $(wildcard lib/wake/*.tcl)
	$(TCLSH) bin/wake size

# takes a fresh sizing into the committed netlist and predictions
design: $(SIZING)
	cp build/sizing/wakeup_fe.spice design/wakeup_fe.spice
	cp build/sizing/sizing.csv design/sizing.csv

layout: $(GDS)

# The PCell library writes modules of fixed names into TMPDIR, so each run gets one of its own.
$(GDS): design/wakeup_fe.spice $(wildcard layout/*.py)
	@mkdir -p $(dir $@) build/tmp/layout
	TMPDIR=$(abspath build/tmp/layout) $(KLAYOUT) -zz -r layout/wakeup_fe.py -rd netlist=design/wakeup_fe.spice -rd out=$@

test: tables sizing layout
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/wakeup_fe.toml

clean:
	rm -rf build
