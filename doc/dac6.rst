dac6
====

dac6 is the feedback DAC of a second-order delta-sigma modulator: 63 identical unary elements, each sinking 4 uA, steered by the thermometer bits D[62:0] to IOUTP or IOUTN. Both outputs are loaded to VDD. This release holds dac6 as a schematic (xschem/dac6.sch), 63 elements and the bias cell, whose static transfer, settling and start-up are simulated at every corner, and whose static transfer also over 40 mismatch samples at tt, ss_hot and ff_cold. The element (dac6_unit) and the bias cell (dac6_bias) are each drawn, matched in LVS and simulated after extraction at every corner. The layout of the array and of dac6 itself comes with a later slice.

Element k is driven by D[k]. The port order of the subcircuit is VDD VSS IREF D[0] to D[62] IOUTP IOUTN, as declared in the sign-off configuration.

.. list-table:: dac6 ports, in subcircuit order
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
     - 4 uA reference current, sourced from VDD into the block
   * - D[0] to D[62]
     - input
     - thermometer element bits at CMOS levels, 1 steers the element to IOUTP
   * - IOUTP
     - output
     - current output, sinks k x 4 uA at code k
   * - IOUTN
     - output
     - complementary current output, sinks (63 - k) x 4 uA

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

VCAS comes from a second branch. The mirror device MM copies the reference current into the PMOS mirror MP1 to MP4, which feeds the diode MD (VCAS) and the VLOW generator. MM has no cascode on purpose. At power-up VCAS is at 0 V, the reference cascode is off and IREF rises towards VDD, so MM turns fully on and pulls VCAS up. A copy cascoded from VCAS could instead hold the whole cell off (finding 8 of the design review).

Each full-scale step pushes the gate charge of 63 switches into VLOW, because the off-going gates fall to VLOW through the driver NMOS. At 100 MS/s with every element toggling that is about 30 uA on average, and the driver NMOS has its source on VLOW, so that VLOW must stay low enough to leave it at least 150 mV of overdrive at VDD,min. An NMOS diode cannot sit low enough: at 0.3 V of gate voltage it carries about 0.6 nA/um at ss_cold. VLOW therefore comes from a flipped follower. MP4 feeds the long diode MLG, whose gate voltage VLG sets the level. MLF, fed with 4 uA by MP3 into its drain VLA, holds its source VLOW one VGS under VLG, and MLS, whose gate is VLA, sinks whatever current the drivers push into VLOW. When VLOW rises, MLF turns down, VLA rises and MLS sinks more, so VLOW rises by only 6.5 to 29 mV (busy bench) while the sink current grows about eightfold. VLOW sits at 0.24 V at ss_cold and 0.35 V at ss_hot.

Three MOS capacitors hold the lines during a step. MCL is a PMOS with its gate on VLOW and its drain, source and n-well on VDD, so that it stays inverted at every corner. MCC on VCAS and MCB on IREF are NMOS with drain, source and bulk on VSS. About nine tenths of the disturbance of VBN arrives from VCAS through the reference cascode (finding 12 of the design review), so MCC is sized for the 0.5 mV budget of VBN, and MCB is a single finger.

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

.. list-table:: Bias-line devices of the sizing record
   :header-rows: 1

   * - Device
     - Kind
     - Size (W/L um, fingers)
     - Role
   * - MLG
     - vlow_reference
     - 1.2/10, 1
     - sets VLG
   * - MLF
     - vlow_follower
     - 4/0.5, 1
     - holds VLOW one VGS under VLG
   * - MLS
     - vlow_sink
     - 1/0.13, 1
     - sinks the charge current of VLOW
   * - MCL
     - vlow_cap
     - 150/10, 15
     - 17.6 pF on VLOW at ss_cold
   * - MCC
     - vcas_cap
     - 40/10, 4
     - on VCAS, for the VBN budget
   * - MCB
     - vbn_cap
     - 10/10, 1
     - on IREF (VBN)

Sizes
-----

Every device size is held once, in the sizing record designs/dac6/sizing.tcl, which the schematic writer and the layout generator both read. lavik size writes it from specs/dac6.spec, as the Sizing manual describes. The source is two devices of 2.03/5.06 um in series, in strong inversion (gm/ID 5.5 at tt) so that its gate stays high enough for the reference cascode at ff_hot. The cascode (33.88/1 um) runs in weak inversion to keep its vdsat low, and the 2 um switch is the narrowest with which both cascodes keep their margins. In the bias cell each reference unit is such a pair of series devices, so the reference is four devices deep in each of its two branches. The bias-line devices above are sized by step 8 of the sizing (Sizing, Method), which prints for every corner the charge of a step, the drift at 100 MS/s, the steps of the three lines and the driver's overdrive. The block draws 272 uA: full scale, the reference and four mirror branches of 4 uA.

Headroom
--------

The output is lowest at full scale and at the lowest supply (0.80 V). The source must stay saturated under NS, and the cascode must keep 50 mV above its vdsat between NS and VX, with the switch counted at its real source voltage. The reference cascode must keep the same 50 mV between NREF and IREF, whose voltage is the source gate voltage. The two cascode rules pull the source's gm/ID in opposite directions, and lavik size chooses the lowest gm/ID, the narrowest switch and the VCAS diode with which all three margins hold at every corner in its tables (finding 7 of the design review).

Benches
-------

The benches are xschem testbenches in xschem/, netlisted to plain ngspice decks. The unit and startup benches feed dac6_bias and one dac6_unit from {vdd}, with the element bit at VDD, so the element is steered to IOUTP. The static, settle, ramp, busy and dynamic benches hold the whole dac6. Every bench drives IREF with an ideal 4 uA from VDD and loads each output it does not hold with 1 kohm in parallel with 300 fF to VDD.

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
   * - settle
     - every bit from 0 to 1 at 5 ns and back at 25 ns, 0.1 ns edges; a fine transient to 45 ns and two coarse ones that hold each code for 200 ns
     - up_ns and down_ns, from the 50 % point of the data edge to the last time either output leaves 2 mV (0.5 LSB) around its own value 15 ns after the edge. up_gap_mv and down_gap_mv, how far that value lies from the one 200 ns after the edge. vlow_step_mv, vcas_step_mv and vbn_step_mv, the largest excursions of the three lines after either edge
   * - ramp
     - as startup, with every bit at VDD
     - ifs_ua, the current through the IOUTP load 9 us after the ramp ends
   * - busy
     - every bit toggling on each 10 ns clock for 2 us, then 0 to 63 at 2025 ns and back at 2045 ns
     - busy_up_ns and busy_down_ns, as up_ns and down_ns after the burst. vlow_drift_mv, the mean of VLOW over the burst's last two clocks less VLOW before it
   * - static
     - codes 0 to 63 as a thermometer code, each a DC solution; then code 63 with IOUTP 5 mV lower and 5 mV higher
     - the differential current Id(k) = I(IOUTP) - I(IOUTN) through the loads and LSB = (Id(63) - Id(0)) / 63. inl_lsb and dnl_lsb, the largest magnitudes of INL(k) = (Id(k) - Id(0)) / LSB - k and DNL(k) = (Id(k) - Id(k-1)) / LSB - 1. inl_se_lsb, the same INL on I(IOUTP) alone. ifs_ua, I(IOUTP) at code 63. ielem_0 to ielem_62 (uA), the step of I(IOUTP) from code K to K + 1, and iunit_ua, which is ielem_31. rout_mohm, the 10 mV between the two shifted points over the change of I(IOUTP)
   * - dynamic
     - a record of 64 codes at the 10 ns clock, a sine of 5 cycles at 0.9 of full scale, each code taken by data-weighted averaging from the element after the last one used; then code 31 and, 40 ns later, code 32
     - sfdr_db, from the FFT of the differential output sampled 9 ns after each clock edge. glitch_fvs, the area between the differential output and an ideal step from 31 to 32 over 10 ns after the edge

Static bench
------------

The static bench is the one that Monte Carlo repeats, so its run time sets much of CI. The plan's method, one cold operating point, the bias nodes and every VX written back as nodesets and one operating point a code, took 143 s a sample at tt on this schematic (scratch run of 21 December 2026, not kept): 34 of the 64 codes fell back to gmin stepping, because each operating point starts every element's inverter and driver outputs (DB, GP, GN) at 0 V, and from there Newton does not find the switches' state. Nodesets on those nodes cut an operating point to 18 iterations, but they differ from code to code, and each reset that rewrites them costs 2.3 s.

The bench therefore walks the codes in one nested DC sweep, ``dc vforce 1 0 -1 vcode 0 65 1``, so that every point starts from the solution before it:

- A cold operating point at code 0 gives the voltages of the bias cell's nets and of every element's VX. The write-back lines, a pair a node, set the hold source of each (``alter vtx5vx dc = ...``).
- At each code the force level is first 1. Then B sources pull DB, GP and GN of every element to their levels for that code (GP at VDD and GN at VLOW for a bit at 1) and VX and the bias nets to their written-back values, each through 1 S.
- Then the force level is 0, where every hold source carries exactly no current, and the point is the circuit's own solution at that code. Only these points are read.

The holds are weighted by (3 - 2 f) f^2 of the force level f, which is flat at 0 and 1. A step of f then enters Newton's first iteration as no current, which at ss_hot otherwise threw VX far enough to leave both switches off and fell back to gmin stepping at every code. The solver is KLU with a relative tolerance of 1e-6, a voltage tolerance of 1 nV and a current tolerance of 10 fA: at the default voltage tolerance of 1 uV the outputs stop within 2 uV, which is 2.8e-4 LSB. One run takes 12 to 13 s alone on one thread and about 16 s with eight runs at a time (CI time).

The bench agrees with two separate cold operating points within 5e-8 LSB at codes 17 and 45 of one sample, and with the sparse solver within 9e-7 LSB in every figure of that sample (test static_against_operating_points). Its INL and DNL arithmetic gives the hand-computed figures of 63 ideal unequal currents within 1e-6 LSB, with the worst code first and last and of each sign, and reads 0.2524 LSB for one element 1.03 uA high (test static_arithmetic_by_hand). ifs_ua at tt lies 0.11 % below 63 times the unit bench's current, which is measured at a 25 mV lower output, and rout_mohm lies 0.3 % from the impedance of an ac run at code 63 (tests static_full_scale_by_unit and static_rout_by_ac).

``lavik elements dac6`` reads the runs that ``signoff sim signoff/dac6.toml static --schematic --samples 40`` leaves in build/signoff/dac6.sim.static/spec/static and writes build/elements/dac6_CORNER.txt, one line of the 63 element currents for the nominal run and for each sample. ``make elements`` runs both. It fails on a missing run log, on a log with fewer than 63 element currents or one that is no number, and on samples that are not numbered 1 to N.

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

The rows sigma_unit (at most 1 %), inl and dnl (at most 0.25 LSB) of the specification hold on the schematic of dac6 over 40 samples at tt, ss_hot and ff_cold, and full_scale (226.8 to 277.2 uA) at all seven corners; output_resistance is printed. The project's row dnl_nominal holds the 0.25 LSB of dnl at all seven corners without mismatch: it catches one unit source with L halved in 7 runs, where the row under Monte Carlo would take 120. The rows settle_up and settle_down (at most 5 ns) and startup_full_scale (226.8 to 277.2 uA) of the specification hold on the schematic of dac6 at all seven corners. Their extracted items wait for the layout of dac6. The project's rows busy_up and busy_down hold the same 5 ns after 2 us of every element toggling at 100 MS/s, at tt, ss_cold and ff_hot. The stretch rows sfdr and glitch_area are printed at tt and gate nothing.

The settle bench's wave files are measured by ``lavik settle``, which the sign-off configuration runs after each run of the deck. The fine transient steps at most 50 ps with a relative tolerance of 1e-4. That step was chosen by an accuracy run (test settle_step_accuracy), which moved the settling at ss_hot by 2.5 ps up and 0.9 ps down at a step of 12.5 ps, against the 20 ps allowed.

A rout_mohm of 20 Mohm bounds the single-ended INL from finite output resistance at 0.05 LSB. Meeting it at the lowest output voltage also shows that source, cascode and switch are saturated enough there.

Layout
------

layout/dac6_cells.py draws both cells in KLayout with the kit's SG13_dev PCells, from the sizes of the record. Devices stand in rows with their source bars below and drain bars above. Metal2 tracks run in the channels between the rows, gates reach them on Metal1, and Metal3 spines on the right join the nets of different channels. A p+ ring on Metal1 ties the substrate to VSS around each cell, and every PMOS row sits in one n-well with its own taps to VDD. Every port is labelled on its pin metal in the top cell, and the inner nets (NS and VX in dac6_unit, NREF in dac6_bias) carry plain labels, so that the benches can probe them after extraction.

In dac6_unit the source, cascode and switches form the bottom row, with VX kept short, and the driver rows sit above them. In dac6_bias the four reference devices fill the bottom two rows, with the mirror, the diode MD and the cascode and PMOS mirror rows above, then the VLOW follower row and the capacitors. Each capacitor is one multi-finger device with its drain and source on one bar. MCL is 15 fingers of 10 um, longer than the reach of a well tap, so a well-tie strip runs along its whole source bar.

Results
-------

The figures below come from ``signoff run signoff/dac6.toml`` of this release with the record of lavik size (build/signoff/dac6/spec/values.csv, and the post logs of the settle and busy runs; the busy and dynamic figures from the run of the clean-clone CI), and from the headroom tests of ``make test``, which use the schematic netlists. drc, lvs and pex pass for both drawn cells. The element rows are measured on netlists extracted from the layouts, and the rows of dac6 on its schematic.

.. list-table:: Element rows after extraction
   :header-rows: 1

   * - Corner
     - unit_current (uA)
     - unit_rout (Mohm)
     - ref_match (mV)
     - startup_unit (uA)
   * - tt
     - 3.993
     - 340
     - -4.0
     - 3.994
   * - ss_hot
     - 3.991
     - 239
     - 4.5
     - 3.991
   * - ss_cold
     - 3.988
     - 649
     - 3.8
     - 3.988
   * - ff_hot
     - 4.021
     - 138
     - -11.4
     - 4.023
   * - ff_cold
     - 3.996
     - 393
     - -8.4
     - 3.997
   * - sf_low
     - 3.989
     - 374
     - 2.0
     - 3.989
   * - fs_low
     - 3.993
     - 196
     - -1.5
     - 3.994

.. list-table:: dac6 on the schematic
   :header-rows: 1

   * - Corner
     - up_ns
     - down_ns
     - vlow_step_mv
     - vcas_step_mv
     - vbn_step_mv
     - startup_full_scale (uA)
   * - tt
     - 3.010
     - 2.989
     - 16.3
     - 5.6
     - 0.19
     - 251.3
   * - ss_hot
     - 3.320
     - 3.294
     - 14.3
     - 6.6
     - 0.23
     - 251.3
   * - ss_cold
     - 2.988
     - 2.936
     - 15.7
     - 6.9
     - 0.13
     - 251.2
   * - ff_hot
     - 3.145
     - 3.125
     - 17.2
     - 4.3
     - 0.29
     - 251.9
   * - ff_cold
     - 2.868
     - 2.856
     - 18.5
     - 5.0
     - 0.21
     - 251.3
   * - sf_low
     - 3.046
     - 3.000
     - 14.0
     - 5.6
     - 0.16
     - 251.1
   * - fs_low
     - 3.094
     - 3.058
     - 15.2
     - 5.8
     - 0.30
     - 251.1

.. list-table:: dac6 after 2 us of every element toggling at 100 MS/s, on the schematic
   :header-rows: 1

   * - Corner
     - busy_up_ns
     - busy_down_ns
     - vlow_drift_mv
     - drift by lavik size (mV)
   * - tt
     - 3.014
     - 2.981
     - 8.5
     - 9.1
   * - ss_cold
     - 2.977
     - 2.928
     - 6.5
     - 6.6
   * - ff_hot
     - 3.128
     - 3.102
     - 28.9
     - 28.3

.. list-table:: dac6 static bench on the schematic, without mismatch
   :header-rows: 1

   * - Corner
     - ifs_ua
     - dnl_lsb (dnl_nominal)
     - inl_lsb
     - inl_se_lsb
     - rout_mohm
   * - tt
     - 251.30
     - 1.2e-5
     - 8.2e-5
     - 0.0026
     - 5.58
   * - ss_hot
     - 251.26
     - 2.0e-5
     - 1.3e-4
     - 0.0036
     - 3.96
   * - ss_cold
     - 251.17
     - 6.0e-6
     - 3.6e-5
     - 0.0014
     - 10.55
   * - ff_hot
     - 251.93
     - 3.4e-5
     - 2.2e-4
     - 0.0063
     - 2.29
   * - ff_cold
     - 251.26
     - 1.1e-5
     - 6.6e-5
     - 0.0023
     - 6.37
   * - sf_low
     - 251.13
     - 1.1e-5
     - 7.0e-5
     - 0.0024
     - 6.11
   * - fs_low
     - 251.09
     - 2.1e-5
     - 1.4e-4
     - 0.0046
     - 3.20

.. list-table:: dac6 static bench on the schematic, 40 samples a corner
   :header-rows: 1

   * - Corner
     - sigma_unit (%)
     - sigma/I by lavik size (%)
     - worst inl_lsb
     - worst dnl_lsb
   * - tt
     - 0.582
     - 0.564
     - 0.058
     - 0.020
   * - ss_hot
     - 0.485
     - 0.438
     - 0.047
     - 0.017
   * - ff_cold
     - 0.702
     - 0.677
     - 0.068
     - 0.023

The static figures come from ``make elements`` of commit cf78478 (``signoff sim signoff/dac6.toml static --schematic --samples 40``, build/signoff/dac6.sim.static/spec/values.csv), and the predictions from test static_sigma_predicted. Without mismatch the DAC is linear within 2.2e-4 LSB differentially. Single-ended, the finite output resistance bends the transfer by N^2 RL / (4 Zu): at ff_hot rout_mohm of 2.29 Mohm for 63 elements gives Zu = 144 Mohm and 0.0069 LSB, against 0.0063 LSB simulated. Under mismatch the worst INL is 0.068 LSB and the worst DNL 0.023 LSB, both at ff_cold, where the source's gm/ID is highest, and the sigma/I row at ff_cold is 0.702 %, with the plan's target of 0.70 %. The full-scale current lies 0.03 to 0.36 % under 252 uA. At tt it is 0.11 % under 63 times the element current of the unit bench, though the unit bench holds its output 25 mV lower; the cause of that 4.3 nA an element was not traced.

With element 17's source at half its length (tests/faults/unit_l_halved.patch), element 17 carries 7.19 uA, 1.80 units, at tt, and dnl_nominal reads 0.70 to 0.83 LSB at the seven corners (the fault's run in signoff), so the fault is caught. The plan expected 2 units and +1 LSB; a source in strong inversion gains less than twice its current from half its length.

Every settled value lies within 0.08 mV of the value 200 ns after its edge, against 0.2 mV allowed. The VLOW steps stay inside their 20 mV budget and the VBN steps inside 0.5 mV. The settling is 3.32 ns at its slowest (ss_hot, up), inside the 3.5 ns that the plan keeps for the schematic. After the burst the block settles within 0.04 ns of its settling from rest, because the flipped follower holds VLOW within 29 mV of its quiet level while it sinks the charge of every element toggling.

At tt the dynamic bench reads an SFDR of 43.48 dB and a glitch area of 5,991 fV s for the step from 31 to 32. The 64-sample record of a 6-bit sine has an SFDR of 43.47 dB of its own (its largest spur at bin 7), so the row reads the quantised code rather than the DAC. The glitch area compares with 7,574 fV s by hand: the output's lag of one element's step across both outputs (8 mV over a time constant of 0.665 ns) and the charge that the two switch gates kick through their overlap into the loads (test glitch_by_hand).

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

With the sized record the reference cascode keeps its margin at every corner. The element cascode is 44.7 mV short at ss_hot, where the sizing's tables predicted 2.6 mV over, and the source's top device is under its vdsat at ff_hot with the output forced to 0.80 V. These are listed misses of tests/misses, and the Sizing manual (Checks) gives the likely cause. The element rows hold in spite of them, because the reference and the element sit at the same drain voltage.

.. list-table:: Cell sizes (signoff lvs)
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - dac6_unit
     - 515.3
   * - dac6_bias
     - 9,869.9

dac6_bias is 161.8 um wide because MCL, at most 10 um a finger, sets the width of its row, and about half of the cell beside the narrower rows is empty. Sixty-three drawn elements would take 32,500 um2 on their own, beyond the 30,000 um2 of the area row, so the array layout must pack the sources and switch slices more densely than the element cell does.

rout_mohm at tt was also computed by hand from gm, gmb and gds of source, cascode and switch at the bench's operating point on the schematic (test unit_bench_against_stack). Both give 340.2 Mohm. With the copy device of the bias cell cascoded from VCAS and made weaker than the VCAS diode, the startup bench reads 0.063 uA at tt (test startup_bench_sees_stuck_bias), so the bench does see a bias that stays off.
