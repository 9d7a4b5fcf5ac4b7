CELL ?= dac6
LAVIK := bin/lavik
TABLES := build/tables/pelgrom.txt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup schematics netlists layout tables plots signoff test clean

all: netlists layout tables plots

setup:
	bash scripts/setup.sh

schematics: setup
	$(LAVIK) generate $(CELL)

netlists: schematics
	$(LAVIK) netlist $(CELL)

layout: setup
	$(LAVIK) layout $(CELL)

tables: $(TABLES)

$(TABLES): lib/lavik/spice.tcl lib/lavik/tables.tcl lib/lavik/pelgrom.tcl | setup
	$(LAVIK) characterise

plots: tables
	$(LAVIK) plot

signoff: all
	signoff run signoff/$(CELL).toml

test: netlists tables
	tclsh tests/all.tcl

clean:
	rm -rf build
