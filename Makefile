CELL ?= dac6
LAVIK := bin/lavik
TABLES := build/tables/pelgrom.txt
SIZING := designs/$(CELL)/sizing.tcl
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup sizing schematics netlists layout tables plots elements signoff test clean

all: netlists layout tables plots

setup:
	bash scripts/setup.sh

sizing: $(SIZING)

$(SIZING): specs/$(CELL).spec lib/lavik/spec.tcl lib/lavik/size.tcl $(TABLES)
	$(LAVIK) size specs/$(CELL).spec

schematics: setup $(SIZING)
	$(LAVIK) generate $(CELL)

netlists: schematics
	$(LAVIK) netlist $(CELL)

layout: setup $(SIZING)
	$(LAVIK) layout $(CELL)

tables: $(TABLES)

$(TABLES): lib/lavik/spice.tcl lib/lavik/tables.tcl lib/lavik/pelgrom.tcl | setup
	$(LAVIK) characterise

plots: tables
	$(LAVIK) plot

# the static bench under Monte Carlo on the schematic, and its element currents
elements: netlists
	signoff sim signoff/$(CELL).toml static --schematic --samples 40
	$(LAVIK) elements $(CELL)

signoff: all
	signoff run signoff/$(CELL).toml

test: netlists tables elements
	tclsh tests/all.tcl

clean:
	rm -rf build
