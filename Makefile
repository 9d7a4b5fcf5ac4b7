CELL ?= dac6
LAVIK := bin/lavik
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup schematics netlists layout signoff test clean

all: netlists layout

setup:
	bash scripts/setup.sh

schematics: setup
	$(LAVIK) generate $(CELL)

netlists: schematics
	$(LAVIK) netlist $(CELL)

layout: setup
	$(LAVIK) layout $(CELL)

signoff: all
	signoff run signoff/$(CELL).toml

test: netlists
	tclsh tests/all.tcl

clean:
	rm -rf build
