# Lavik

Lavik sizes current-steering DACs in IHP SG13G2 1.2 V CMOS, writes their xschem schematics, draws their layouts in KLayout and characterises them with ngspice. Its first block is dac6, the 63-element unary feedback DAC of a second-order delta-sigma modulator. This release holds dac6 as a schematic of 63 elements and its bias cell, sized by the tool from specs/dac6.spec, with the element (dac6_unit) and the bias cell (dac6_bias) drawn and signed off, and the device tables and Pelgrom fit that the sizing reads. The design is described in doc/dac6.rst, the sizing in doc/sizing.rst and the characterisation in doc/characterisation.rst.

## Set-up and use

On a fresh machine two commands do all the set-up:

    make signoff              # installs what is missing, builds everything, runs signoff run signoff/dac6.toml
    make test                 # builds the netlists, the device tables and build/elements, and runs the tests

`make test` ends with a line 'N passed, N failed'. Both commands build the device tables once (`make tables`, about 3.5 minutes on 8 cores) and size dac6 from them (`make sizing`, under two minutes). `make test` also runs the static bench under Monte Carlo on the schematic (`make elements`, about 4.5 minutes on 8 cores), whose element currents some tests read. CI (`.ci/run`) builds the schematics, netlists and layouts from source, runs the tests, runs the benches on the schematics (`signoff sim signoff/dac6.toml unit --schematic`, and the same for `startup`), runs `signoff run signoff/dac6.toml`, whose spec check also runs the static, settle, ramp, busy and dynamic benches on the schematic of dac6, and prints signoff/pending.

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice, xschem, KLayout, Magic and Netgen, with the IHP SG13G2 PDK under $PDK_ROOT. scripts/setup.sh installs Tcl, tcllib and gnuplot from Debian's packages where they are missing. Sign-off is only what `signoff run` prints as its last line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists the open items of the specification.

## Steps

| Command | Reads | Writes |
|---|---|---|
| `bin/lavik size specs/dac6.spec` (`make sizing`) | specification file, build/tables/ | designs/dac6/sizing.tcl (committed), build/size/dac6.txt report |
| `bin/lavik record dac6` | designs/dac6/sizing.tcl | nothing; checks the sizing record |
| `bin/lavik generate dac6` (`make schematics`) | sizing record | xschem/ schematics, symbols and testbenches (committed) |
| `bin/lavik netlist dac6` (`make netlists`) | xschem/ | build/netlist/ SPICE netlists |
| `bin/lavik settle [--busy] --spec specs/dac6.spec [FOLDER]` | the wave files of the settle or busy bench in FOLDER or $SIGNOFF_DIR | their figures, printed |
| `python3 lib/lavik/dynamic.py [FOLDER]` | the wave files of the dynamic bench | sfdr_db and glitch_fvs, printed |
| `bin/lavik elements dac6 [FOLDER]` (`make elements`, after `signoff sim signoff/dac6.toml static --schematic --samples 40`) | the static bench's run logs in build/signoff/dac6.sim.static/spec/static | build/elements/dac6_CORNER.txt, the 63 element currents of the nominal run and of each sample |
| `bin/lavik layout dac6` (`make layout`) | sizing record | build/gds/dac6_unit.gds, build/gds/dac6_bias.gds (dac6 itself has no layout yet) |
| `bin/lavik characterise` (`make tables`) | the kit's models | build/tables/ device tables, pelgrom.txt and pelgrom_points.txt |
| `bin/lavik lookup DEVICE CORNER TEMP -l L -vds V -vsb V -gmid G` | build/tables/ | one table point, printed |
| `bin/lavik plot` (`make plots`) | build/tables/ | build/plots/ gm/ID against ID/W at tt |
| `make signoff` | all of the above | build/signoff/dac6/report.json |

The sizing record holds every device size, so the schematic writer and the layout generator never type a size of their own. Generated files that are committed name their generator in their first lines. GDS, netlists and simulation output stay in build/ and are never committed.

## Layout of the repository

| Path | Contents |
|---|---|
| bin/lavik, lib/lavik/ | the Tcl package and its command |
| specs/dac6.spec | specification file of dac6 |
| designs/dac6/sizing.tcl | sizing record of dac6, written by lavik size |
| xschem/ | generated schematics, symbols and testbenches |
| layout/ | KLayout generator of the cells |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | tests, test inputs written here (cases/) and taken from elsewhere (fixtures/) |
| doc/ | reference manual (dac6, sizing, characterisation), design review and CI time table |
