dac6
====

dac6 is the feedback DAC of a second-order delta-sigma modulator: 63 identical unary elements, each sinking 4 uA, steered by the thermometer bits D[62:0] to IOUTP or IOUTN. Both outputs are loaded to VDD. This release holds the element (dac6_unit) and the bias cell (dac6_bias), each drawn, matched in LVS and simulated after extraction at every corner. The array of 63 elements and the top cell come with the next slice.

Element
-------

Each element is an NMOS unit source (MS) under an NMOS cascode (MC). A switch pair (MSP, MSN) steers the cascoded current from node VX to IOUTP or IOUTN. A low-swing driver turns the bit D into the two switch gate levels: the input inverter (MNI, MPI) makes DB, and two driver inverters (MNP and MPP for GP, MNN and MPN for GN) swing between VLOW and VDD. The on switch has its gate at VDD, so VX sits one switch VGS below the supply and follows it, as the outputs do. The off switch has its gate at VLOW, which keeps it off with a smaller gate swing than a full-swing driver and so kicks less charge into VX and the outputs.

.. list-table:: dac6_unit ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V, 1.08 V to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - VBN
     - input
     - gate bias of the unit source, from IREF of dac6_bias
   * - VCAS
     - input
     - cascode gate bias
   * - VLOW
     - input
     - low level of the switch gates
   * - D
     - input
     - element bit at CMOS levels, 1 steers the element to IOUTP
   * - IOUTP
     - output
     - current output, sinks 4 uA when D is 1
   * - IOUTN
     - output
     - complementary current output, sinks 4 uA when D is 0

Bias cell
---------

The bias cell takes the 4 uA reference current at IREF. The reference device is four unit sources, two in series and two in parallel (MR1A, MR1B, MR2A, MR2B), so it has the unit's W/L at four times its area and a quarter of its mismatch variance. It sits under a cascode (MRC) whose gate is VCAS and whose size is the element cascode's, so the reference drain (NREF) sits at the element source drain (NS). The source gates are tied to the cascode drain, so IREF is also the gate line of every element (VBN).

VCAS comes from a second branch. The mirror device MM copies the reference current into the PMOS mirror MP1, MP2 and MP3, which feeds the diode MD (VCAS) and the diode ML (VLOW). MM has no cascode on purpose. At power-up VCAS is at 0 V, the reference cascode is off and IREF rises towards VDD, so MM turns fully on and pulls VCAS up. A copy cascoded from VCAS could instead hold the whole cell off (finding 8 of the design review).

.. list-table:: dac6_bias ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V, 1.08 V to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - IREF
     - input
     - 4 uA reference current, sourced from VDD into the cell; also the element gate bias
   * - VCAS
     - output
     - cascode gate bias
   * - VLOW
     - output
     - low level of the switch drivers

Sizes
-----

Every device size is held once, in the sizing record designs/dac6/sizing.tcl, which the schematic writer and the layout generator both read. lavik size writes it from specs/dac6.spec (doc/sizing.rst). The source is two devices of 2.03/5.06 um in series, in strong inversion (gm/ID 5.5 at tt) so that its gate stays high enough for the reference cascode at ff_hot. The cascode (33.88/1 um) runs in weak inversion to keep its vdsat low, and the 2 um switch is the narrowest with which both cascodes keep their margins. In the bias cell each reference unit is such a pair of series devices, so the reference is four devices deep in each of its two branches.

Headroom
--------

The output is lowest at full scale and at the lowest supply (0.80 V). The source must stay saturated under NS, and the cascode must keep 50 mV above its vdsat between NS and VX, with the switch counted at its real source voltage. The reference cascode must keep the same 50 mV between NREF and IREF, whose voltage is the source gate voltage. The two cascode rules pull the source's gm/ID in opposite directions, and lavik size chooses the lowest gm/ID, the narrowest switch and the VCAS diode with which all three margins hold at every corner in its tables (finding 7 of the design review).

Benches
-------

The benches are xschem testbenches (xschem/unit_tb.sch and xschem/startup_tb.sch) netlisted to plain ngspice decks. Each feeds dac6_bias and one dac6_unit from {vdd}, with the element bit at VDD, so the element is steered to IOUTP.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - unit
     - ideal 4 uA into IREF, IOUTP held at VDD - 0.277 V (the lowest output voltage at full scale plus 10 %) and 50 mV above it, IOUTN loaded with 1 kohm and 300 fF to VDD
     - iunit_ua, the current into IOUTP. rout_mohm, 50 mV over the change of that current. ref_vds_mv, V(NREF) - V(NS)
   * - startup
     - VDD ramped from 0 V to its corner value in 10 us, reference current 4 uA x tanh((VDD - IREF) / 50 mV), which stops at VDD, both outputs loaded with 1 kohm and 300 fF to VDD
     - iunit_ua, the current through the IOUTP load 9 us after the ramp ends

Limits
------

These rows of the project hold at all seven corners of the specification, after extraction and on the schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - unit_current
     - unit.iunit_ua
     - 3.88 to 4.12 uA
   * - unit_rout
     - unit.rout_mohm
     - at least 20 Mohm
   * - ref_match
     - unit.ref_vds_mv
     - -20 to 20 mV
   * - startup_unit
     - startup.iunit_ua
     - 3.88 to 4.12 uA

A rout_mohm of 20 Mohm bounds the single-ended INL from finite output resistance at 0.05 LSB. Meeting it at the lowest output voltage also shows that source, cascode and switch are saturated enough there.

Layout
------

layout/dac6_cells.py draws both cells in KLayout with the kit's SG13_dev PCells, from the sizes of the record. Devices stand in rows with their source bars below and drain bars above. Metal2 tracks run in the channels between the rows, gates reach them on Metal1, and Metal3 spines on the right join the nets of different channels. A p+ ring on Metal1 ties the substrate to VSS around each cell, and every PMOS row sits in one n-well with its own taps to VDD. Every port is labelled on its pin metal in the top cell, and the inner nets (NS and VX in dac6_unit, NREF in dac6_bias) carry plain labels, so that the benches can probe them after extraction.

In dac6_unit the source, cascode and switches form the bottom row, with VX kept short, and the driver rows sit above them. In dac6_bias the four reference devices fill the bottom two rows, with the mirror, cascode and diodes above.

Results
-------

The figures below come from `signoff run signoff/dac6.toml` of this release with the record of lavik size, on netlists extracted from the layouts (build/signoff/dac6/spec/values.csv), and from the headroom tests of `make test`, which use the schematic netlists. drc, lvs and pex pass for both cells.

.. list-table:: Rows after extraction
   :header-rows: 1

   * - Corner
     - unit_current (uA)
     - unit_rout (Mohm)
     - ref_match (mV)
     - startup_unit (uA)
   * - tt
     - 3.994
     - 341
     - -4.0
     - 3.995
   * - ss_hot
     - 3.991
     - 239
     - 4.5
     - 3.992
   * - ss_cold
     - 3.988
     - 649
     - 3.8
     - 3.988
   * - ff_hot
     - 4.025
     - 139
     - -11.4
     - 4.027
   * - ff_cold
     - 3.997
     - 393
     - -8.4
     - 3.998
   * - sf_low
     - 3.989
     - 374
     - 2.0
     - 3.990
   * - fs_low
     - 3.994
     - 196
     - -1.5
     - 3.995

.. list-table:: Headroom margins with the output at 0.80 V (mV)
   :header-rows: 1

   * - Corner
     - source VDS over vdsat
     - cascode VDS over vdsat + 50 mV
     - reference cascode VDS over vdsat + 50 mV
   * - ss_hot
     - 9.6
     - -44.7
     - 40.7
   * - ss_cold
     - 51.7
     - 0.4
     - 100.3
   * - ff_hot
     - -38.3
     - 255.6
     - 27.5

With the sized record the reference cascode keeps its margin at every corner. The element cascode is 44.7 mV short at ss_hot, where the sizing's tables predicted 2.6 mV over, and the source's top device is under its vdsat at ff_hot with the output forced to 0.80 V. These are the listed misses of tests/misses, and doc/sizing.rst gives the likely cause. The rows above hold in spite of them, because the reference and the element sit at the same drain voltage.

.. list-table:: Cell sizes (signoff lvs)
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - dac6_unit
     - 515.3
   * - dac6_bias
     - 810.4

rout_mohm at tt was also computed by hand from gm, gmb and gds of source, cascode and switch at the bench's operating point on the schematic (test unit_bench_against_stack). Both give 230.0 Mohm. With the copy device of the bias cell cascoded from VCAS and made weaker than the VCAS diode, the startup bench reads 0.013 uA at tt (test startup_bench_sees_stuck_bias), so the bench does see a bias that stays off.
