ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT ?= klayout
TCLSH ?= tclsh

GDS := build/gds/wakeup_fe.gds

.PHONY: all layout test signoff clean

all: layout

layout: $(GDS)

# The PCell library writes modules of fixed names into TMPDIR, so each run gets one of its own.
$(GDS): design/wakeup_fe.spice $(wildcard layout/*.py)
	@mkdir -p $(dir $@) build/tmp/layout
	TMPDIR=$(abspath build/tmp/layout) $(KLAYOUT) -zz -r layout/wakeup_fe.py -rd netlist=design/wakeup_fe.spice -rd out=$@

test: layout
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/wakeup_fe.toml

clean:
	rm -rf build
