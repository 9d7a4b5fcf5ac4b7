Device characterisation
=======================

Lavik chooses its sizes from tables of the kit's own models, built by ``lavik characterise`` (the sizing step that reads them is not built yet). ``lavik characterise`` runs ngspice in batch mode on sg13_lv_nmos and sg13_lv_pmos with PDK set to ihp-sg13g2, the kit's .spiceinit and the cornerMOSlv sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, at -20 C, 27 C and 85 C. The same command fits the Pelgrom coefficients of both devices from a fixed-seed Monte Carlo of device pairs. No matching constant is typed into the project. ``make tables`` runs it, and CI builds the tables and the fit from source on every run.

Each corner, temperature and device is one ngspice run in its own folder under build/characterise/, with one thread, and the runs are spread over the machine's cores (``--jobs N``, default the number of processors). A progress line is printed as each run finishes.

Device tables
-------------

A run holds one device of each length on shared gate, drain and bulk sources, with the source at ground. For each source-bulk and drain voltage it sweeps the gate in a DC analysis and writes the operating point of every length. The device is 2 um wide with one finger, and every current and capacitance is given per um of width.

.. list-table:: Grid
   :header-rows: 1

   * - Axis
     - Points
   * - L (um)
     - 0.13, 0.15, 0.18, 0.2, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 10
   * - VGS (V)
     - 0 to 1.32 in 10 mV steps
   * - VDS (V)
     - 0.05 to 0.6 in 25 mV steps, then 0.7 to 1.2 in 0.1 V steps and 1.32
   * - VSB (V)
     - 0, 0.3, 0.5, 0.8, 1.1

The drain is sampled every 25 mV up to 0.6 V because gds/ID changes by a factor of two within 50 mV at the knee of saturation, where the sources and cascodes of dac6 sit. For the PMOS every voltage and current is a magnitude.

The tables are plain text, one file a device, corner, temperature and length, at build/tables/DEVICE/CORNER_TEMPC/lL.txt (for example build/tables/sg13_lv_nmos/ff_-20C/l8.txt). Comment lines start with #, and the first other line names the columns with their units.

.. list-table:: Columns
   :header-rows: 1

   * - Column
     - Unit
     - Definition
   * - vsb, vds, vgs
     - V
     - bias of the point
   * - idw
     - uA/um
     - channel current ids over width
   * - gmid, gmbid, gdsid
     - 1/V
     - gm, gmb and gds over ids
   * - vdsat
     - V
     - the model's drain saturation voltage (vdss)
   * - vth
     - V
     - the model's threshold voltage at the point's VSB and VDS
   * - cggw
     - fF/um
     - gate capacitance, intrinsic cgg plus both overlaps (cgsol, cgdol)
   * - cgdw
     - fF/um
     - gate-drain capacitance, intrinsic cgd plus the drain overlap
   * - cddw
     - fF/um
     - drain capacitance, intrinsic cdd plus the drain overlap and the junction (cjd)

The intrinsic capacitances that PSP reports leave out the overlaps and the junctions. For a 2/1 um device at VGS = VDS = 0.6 V the overlaps are 14 % of the gate capacitance, and the overlap and junction 97 % of the drain capacitance. The three capacitance columns therefore add them, and the test tables_capacitance_against_ac holds each against the imaginary current of an ac run at 1 MHz within 2 %. The junction capacitance follows the kit's default source and drain areas of a one-finger device.

The tables of all five corners, three temperatures and two devices take about 670 MB.

Lookup
------

``lavik::tables::lookup DEVICE CORNER TEMP -l L -vds V -vsb V`` with one of ``-vgs V``, ``-gmid G`` or ``-idw J`` returns every column at that point, and ``bin/lavik lookup`` prints them. Along the gate the lookup is linear between the 10 mV points. Across curves it uses four-point Lagrange weights in log L, in VDS and in VSB. ID/W and gds/ID are mixed as logarithms. A lookup by gm/ID finds the gate voltage on each curve on the branch above the peak of gm/ID, then mixes the curves. A query outside the grid, a gm/ID above a curve's peak or below its value at 1.32 V, and a current density that a curve does not reach are errors. Nothing is extrapolated.

The lookup was compared with direct ngspice operating points at 40 fixed pseudo-random points of each device at tt, 27 C (tests tables_lookup_spread_sg13_lv_nmos and tables_lookup_spread_sg13_lv_pmos, make test). Every column of every point was within 2 %. The worst errors are below. The largest, 1.99 % in cgdw, is at L = 5.9 um in weak inversion with VDS at 0.19 V.

.. list-table:: Lookup against operating points, worst of 40 points
   :header-rows: 1

   * - Column
     - sg13_lv_nmos
     - sg13_lv_pmos
   * - idw
     - 0.46 %
     - 0.88 %
   * - gmid
     - 0.31 %
     - 0.45 %
   * - gdsid
     - 0.63 %
     - 1.04 %
   * - cggw
     - 0.23 %
     - 0.71 %
   * - cgdw
     - 1.99 %
     - 0.91 %
   * - cddw
     - 1.07 %
     - 0.81 %

Table points
------------

The points below were printed by ``bin/lavik lookup`` from the tables of ``make tables``. The first three are the plan's first-cut unit source (1.9/8 um at 4 uA). Its gm/ID is highest at ff_cold, the corner at which the sigma/I row is sized. VSB is 0 unless given.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - Corner
     - VGS (V)
     - gm/ID (1/V)
     - gds/ID (1/V)
     - vdsat (V)
     - cggw (fF/um)
   * - nmos 8 um, 2.105 uA/um, VDS 0.4 V
     - tt, 27 C
     - 0.518
     - 6.22
     - 0.153
     - 0.279
     - 65.0
   * - nmos 8 um, 2.105 uA/um, VDS 0.4 V
     - ff, -20 C
     - 0.469
     - 7.39
     - 0.164
     - 0.238
     - 67.3
   * - nmos 8 um, 2.105 uA/um, VDS 0.4 V
     - ss, 85 C
     - 0.575
     - 5.09
     - 0.167
     - 0.334
     - 63.6
   * - nmos 0.13 um, 1 uA/um, VDS 0.3 V, VSB 0.5 V
     - tt, 27 C
     - 0.475
     - 22.8
     - 2.33
     - 0.129
     - 1.38
   * - nmos 0.13 um, 1 uA/um, VDS 0.3 V, VSB 0.5 V
     - ss, -20 C
     - 0.563
     - 26.2
     - 2.21
     - 0.104
     - 1.39
   * - pmos 2 um, gm/ID 10, VDS 0.3 V
     - tt, 27 C
     - 0.517
     - 10
     - 0.122
     - 0.185
     - 16.2

Pelgrom fit
-----------

The coefficients are those of the difference of two identical devices, in the convention

.. math::

   \sigma^2\!\left(\ln\frac{I_1}{I_2}\right) = \left(\frac{g_m}{I_D}\right)^2 \frac{A_{VT}^2}{W L} + \frac{A_B^2}{W L} + \left(\frac{A_W}{W}\right)^2 + \left(\frac{A_L}{L}\right)^2

with W and L in um, AVT in mV um, AB in % um and AW and AL in nm. A single device has each coefficient divided by the square root of 2, so its current error is sigma_d = sigma_pair / sqrt(2). ``lavik::pelgrom::pair_sigma`` evaluates the formula.

The Monte Carlo uses mos_tt_mismatch at 27 C. Its netlist holds eight pairs of each of 17 geometries: squares of 0.5, 1, 2, 4 and 8 um, long shapes of 0.5 x 2, 0.5 x 4, 0.5 x 8, 1 x 4, 1 x 8 and 2 x 8 um (W x L), and the six wide shapes with W and L exchanged. Samples 1 to 200 each set their seed with ``setseed`` before the netlist is read, so a sample does not depend on the run that holds it, and each variance rests on 1,600 pairs. The drain is at 0.6 V. Every sample is solved at a gate voltage near weak inversion (0.15 V for the NMOS, 0.25 V for the PMOS, gm/ID of 27 to 31) and in strong inversion (0.7 V and 0.9 V, gm/ID of 3.4 to 4.6). Because the mismatch of a sample is the same at both gate voltages, the two values of ln(I1/I2) give each pair's threshold difference and current-factor difference, with gm/ID taken from the nominal devices. The variance of the threshold differences is fitted against 1/(W L), and the variance of the current-factor differences against 1/(W L), 1/W^2 and 1/L^2, both by least squares on relative residuals. The per-geometry results are written to build/tables/pelgrom_points.txt.

The model card sets one-device sigmas of the threshold (delvto_mm), the mobility factor (factuo_mm) and the drawn width and length (dw_mm, dl_mm). ``lavik::pelgrom::card`` reads them from the kit's mismatch file and scales them by the square root of 2 into the same convention, as a second source.

.. list-table:: Coefficients (make tables, 200 samples), against the model card
   :header-rows: 1

   * - Device
     - AVT (mV um)
     - AB (% um)
     - AW (nm)
     - AL (nm)
   * - sg13_lv_nmos, fit
     - 5.495
     - 0.730
     - 5.67
     - 2.23
   * - sg13_lv_nmos, card
     - 5.515
     - 0.707
     - 5.66
     - 2.83
   * - sg13_lv_pmos, fit
     - 3.110
     - 0.504
     - 4.94
     - 2.47
   * - sg13_lv_pmos, card
     - 3.111
     - 0.467
     - 5.66
     - 2.83

AVT agrees with the card within 0.5 % for both devices, and AB within 8 % (test pelgrom_against_model_card holds both within 10 %). The width and length terms come out 13 % to 21 % under the card. The fit takes the sensitivity of the current to a width or length error as exactly 1/W or 1/L, which the kit's model does not follow at every shape. The current-factor variances in build/tables/pelgrom_points.txt lie up to 24 % below what the formula gives with the card's sigmas on the narrow PMOS shapes, and up to 28 % below on the short NMOS shapes. The fit carries those shapes with smaller offsets, and the PMOS AB, which the shapes separate least well from the offsets, comes out 8 % over the card.

The fit is held against a separate Monte Carlo of the plan's first-cut source, 1.9/8 um at 4 uA, mirrored from one equal device at ff_cold (mos_ff_mismatch, -20 C) with seeds 1 to 200. gm/ID at 4 uA is read from the ff, -20 C tables. Test pelgrom_predicts_ff_cold measures 1.118 % over the 200 samples, and the fit predicts 1.104 % at the table's gm/ID of 7.42, 1.3 % apart and within the 15 % that the test allows.

Plots
-----

``make plots`` (``bin/lavik plot``, which needs gnuplot) draws gm/ID against ID/W at tt, 27 C, VDS of 0.6 V and VSB of 0, for L of 0.13, 0.5, 2 and 8 um, into build/plots/gmid_sg13_lv_nmos_tt.png and build/plots/gmid_sg13_lv_pmos_tt.png. The peak gm/ID of the long devices is 31 to 32 1/V.

The run time of ``lavik characterise`` is given in the CI time table.
