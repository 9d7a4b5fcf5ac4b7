Design review
=============

The plan of dac6 was reviewed before design work started, by reviewers who had no part in it and read only the request and the plan. A second review of the plan by reading followed, and the first slice (dac6_unit and dac6_bias) added its own findings while the cells were drawn. Every finding is kept below with its failing case, its fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the part that will cover it. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sigma/I row takes element 31 against the reference, while the plan sized one device against the mean at tt. The first-cut source (1.9/8 um at 4 uA) mirrored from one equal device gave 0.94 % at tt and 1.10 % at ff_cold over 40 samples, where the plan predicted 0.64 %. The width offset and the higher gm/ID at ff_cold were left out.
     - serious
     - The reference is four unit sources, two in series and two in parallel, so the row measures 1.12 sigma_d. The source is sized for sqrt(sigma_d^2 + sigma_ref^2) with the width and length terms, at ff_cold, for 0.70 %.
     - dac6_bias holds the four-unit reference. The fitted Pelgrom model against a 200-sample Monte Carlo of the first-cut source at ff_cold (test pelgrom_predicts_ff_cold). The sigma_unit row on the schematic at tt, ss_hot and ff_cold over 40 samples each, and test static_sigma_predicted, which holds the sizing's sigma/I within 30 % of those rows at each corner. The extracted item waits for the layout of dac6 (open).
   * - 2
     - An opened drain strap on one element leaves 62 x 4 uA = 248 uA, inside the full-scale row, so a fault entry against full scale catches nothing.
     - serious
     - The element's strap fault names lvs and the dnl row. A strap fault on a reference unit carries the full-scale catch. The element fault against full scale is written, and its miss listed.
     - The fault entries come with the array layout (open).
   * - 3
     - A driver at an eighth of its width cannot fail settling, because one late element leaves 1 LSB that re-enters the 2 mV band 0.31 ns after it switches. An eighth of a minimum driver is 19 nm wide and cannot be drawn.
     - serious
     - Every driver device has eight fingers of 0.15 um or more, so the fault keeps one legal finger. The sizing report predicts the settling with the faulted driver. The fault entry is written, and its miss listed if it survives.
     - The sizing record (driver_n and driver_p at 8 fingers). The sizing report predicts the settling with one element's drivers at one finger of 0.15 um at every corner, equal to the nominal settling (3.16 to 3.83 ns), so the fault is expected to survive. Test driver_eighth_survives applies tests/faults/driver_eighth.patch to a copy and runs the settle bench at the seven corners: element 17 at one finger settles in 2.85 to 3.32 ns, as without the fault. The fault entries against settle_up and settle_down come with the layout of dac6, because signoff plants a fault only where its row passes without it (open).
   * - 4
     - The CI time budget does not close: the static bench took 75 to 135 s a sample on a 506-device netlist, which with 3 x 40 rows, 120 fault samples and seven corners is 48 to 63 minutes on 8 cores.
     - serious
     - The static bench must take 20 s or less a sample on the extracted netlist. The dynamic bench runs at tt only. Run times are tabled in core-minutes.
     - The static bench walks the codes in one DC sweep, holding and releasing the logic nodes at each code, and takes 12 to 13 s a sample on one thread at tt, ss_hot and ff_cold on the schematic (dac6, Static bench). The plan's nodeset method took 143 s a sample on this schematic. The CI time table (CI time). The time on the extracted netlist waits for the layout of dac6 (open).
   * - 5
     - The headroom table ignored the switch's body effect: with its source at VX, the switch needs 0.58 V at ss_hot and 0.63 V at ss_cold, so VX is 0.50 and 0.45 V.
     - moderate
     - The headroom rule uses the switch at its real source voltage and is applied to the reference cascode too. The first-cut switch is 4 um wide rather than the plan's 1 um, to raise VX.
     - Headroom tests of the element and reference stacks at ss_hot, ss_cold and ff_hot with the output at 0.80 V (make test). The device tables of lavik characterise carry source-bulk voltages of 0, 0.3 and 0.5 V.
   * - 6
     - No step wrote the element currents that the views and the loop study read.
     - moderate
     - The static bench prints ielem_0 to ielem_62, and lavik elements runs it on the schematic and the extracted netlist.
     - The static bench prints ielem_0 to ielem_62, and lavik elements writes them for the nominal run and each of the 40 samples at tt, ss_hot and ff_cold into build/elements (tests elements_written and elements_refuses). The run on the extracted netlist waits for the layout of dac6 (open).
   * - 7
     - The cascode rule cannot hold for the reference and the element together. The reference cascode's drain sits at the source gate voltage, which is lowest at ff_hot, while the element's cascode is tightest under VX at ss. With the first-cut sizes the reference cascode keeps 5 mV of the 50 mV over vdsat at ff_hot, and the source sits 8.5 mV (ss_hot) and 11.7 mV (ss_cold) under its vdsat, in the headroom tests of make test. A source of lower gm/ID raises the gate voltage but takes the same amount from the element at ss_hot.
     - moderate
     - lavik size applies the rule to both stacks at every corner. It chooses the lowest source gm/ID, the narrowest switch and a VCAS diode whose length and width put NS inside the windows of all corners, and refuses a specification where no such design exists. The source runs in strong inversion (gm/ID 5.5 at tt), so that its gate sits high enough for the reference cascode at ff_hot.
     - Headroom tests of make test on the sized schematic, the sizing report's margins at every corner (Sizing, Result), rows ref_match and unit_current.
   * - 8
     - The VCAS loop can stay off at power-up. If the copy of the reference that feeds the VCAS branch is cascoded from VCAS, a state with no current at all exists, and every bench that forces 4 uA into IREF from a DC start rules it out.
     - serious
     - The copy device MM has no cascode, so IREF rising to VDD turns it on and VCAS comes up. A startup bench ramps VDD from 0 V with a reference current that stops at VDD and reads the element current at the end. A bias with its copy cascoded from VCAS, and weaker than the VCAS diode, stays off in that bench (0.013 uA at tt in test startup_bench_sees_stuck_bias), which shows that the bench can see the state. With a copy cascode of the element cascode's size (10/2 um) the loop still starts from subthreshold current (test startup_bench_strong_cascoded_copy), so the state depends on sizing.
     - Row startup_unit at every corner, tests startup_bench_sees_stuck_bias and startup_bench_strong_cascoded_copy. The same ramp against full scale (row startup_full_scale) waits for the whole dac6 (open).
   * - 9
     - The shared VLOW line collapses under the gate charge of 63 switches. Sixty-three first-slice elements with the first-slice bias cell settled in 8.6 to 14.9 ns at the seven corners, against 5 ns. VLOW, sunk only by a 1/1 um diode at 4 uA, rose from 0.41 to 0.74 V at tt, and the off-going gates hung near 1.1 V. With VLOW held ideal the same bench settled in 3.1 to 3.5 ns.
     - serious
     - A VLOW branch sized to sink its charge, a PMOS capacitor on VLOW and NMOS capacitors on VCAS and VBN, all sized by the tool. The settle bench prints the excursions of the three lines.
     - The settle rows on the schematic at all seven corners in the signoff run (2.86 to 3.32 ns, VLOW steps of 14.0 to 18.5 mV), and tests size_predicts_vlow_step_mv_tt and size_predicts_vlow_step_mv_ff_hot, which hold the tool's VLOW step within 30 % of the settle bench. The extracted items wait for the layout of dac6 (open).
   * - 10
     - A VLOW capacitor sized for a 20 mV step still fails at ss_cold, because the driver NMOS has 23 mV of overdrive with its source at 0.47 V. An 18.3 pF capacitor gave 5.47 ns; 6,800 um2 gave 3.83 ns.
     - serious
     - VDD,min - VLOW,max - Vth(VSB) must be at least 150 mV at ss_cold, with the step and the drift counted in VLOW,max, so VLOW sits near 0.3 V there.
     - VLOW comes from a flipped follower that sits at 0.24 V at ss_cold, where a diode cannot go below about 0.45 V. lavik size applies the rule at every corner, with the step and the drift at 100 MS/s in VLOW,max, and prints the overdrive (190 mV at ss_hot, the tightest). Tests bias_refuses_higher_vlow and bias_refuses_narrower_sink refuse a design one step past the rule, and the settle rows hold at ss_cold on the schematic (2.99 ns up, 2.94 ns down).
   * - 11
     - At 100 MS/s VLOW pumps up and the DAC stops steering at ss_cold. Half the elements toggling every 10 ns push about 19 uA into VLOW, which drifted from 0.47 to 0.56 V within 100 ns, after which both switches of every element conducted.
     - serious
     - VLOW sinks the worst average charge current, every element toggling (about 37 uA), within the overdrive rule. A busy bench toggles every element for 2 us at 100 MS/s, then steps, at tt, ss_cold and ff_hot.
     - VLOW sinks the charge of every element toggling at 100 MS/s (23 to 36 uA by the sizing) through its flipped follower, and lavik size counts the drift in VLOW,max. The busy bench toggles every element for 2 us at 100 MS/s, then steps, and the project rows busy_up and busy_down hold 5 ns at tt, ss_cold and ff_hot on the schematic in the signoff run. Test busy_drift_by_hand holds the drift of a 200 ns burst at tt (8.50 mV) against the sizing's 9.10 mV from 29.5 uA through the follower.
   * - 12
     - The VBN budget of 0.5 mV a step cannot be met by the charge into VBN, because 90 % of its disturbance comes through the reference cascode from VCAS. VBN moved 1.27 mV at ss_cold and 0.11 mV with VCAS held ideal, and a decoupling capacitor sized from the charge under-predicted VBN by 2.5 times.
     - moderate
     - The VCAS capacitor is sized for the VBN budget, or the reference cascode's gate is filtered from VCAS. The tool's estimates are printed beside the settle bench's excursions.
     - The VCAS capacitor is sized for the VBN budget through gm r of the reference, and test bias_refuses_smaller_vcas_cap refuses one finger fewer. The settle bench prints vbn_step_mv of 0.13 to 0.30 mV at the seven corners in the signoff run. The estimate reads 1.7 times the bench at tt and ff_hot, on the safe side, and those two tests are listed misses (tests/misses).
   * - 13
     - CI time does not close on 2 cores: 240 static samples at up to 26 s and 21 settle runs at 186 s of processor time are at least 165 core-minutes, 21 minutes on 8 cores and 83 on 2.
     - moderate
     - The L-halved fault is caught by a DNL row without mismatch at seven corners. The settle bench's time step is chosen by an accuracy run. Times are tabled for 8 and 2 cores, and no row, corner or sample is dropped.
     - The project row dnl_nominal and its fault entry unit_l_halved, which fails it at the seven corners with 7 static runs. The CI time table and the CI run. Test settle_step_accuracy chose the settle bench's step of 50 ps at a relative tolerance of 1e-4, which takes about 50 s a corner on one thread instead of 186 s of processor time at a fixed 5 ps step.
   * - 14
     - The plan's formula for one device's current error, sqrt(((gm/ID)^2 AVT^2 + AB^2) / (2 W L) + 2 (dW/W)^2 + 2 (dL/L)^2) / sqrt(2) with pair coefficients, halves the variance of the area terms. For the first-cut source at ff_cold with the fitted coefficients it gives 0.61 %, where one device of the 200-sample mirror Monte Carlo has 1.118 % / sqrt(2) = 0.79 %.
     - moderate
     - The characterisation states its convention once, as the pair variance (gm/ID)^2 AVT^2 / (W L) + AB^2 / (W L) + (AW/W)^2 + (AL/L)^2, and a single device as the pair sigma over sqrt(2). The sizing step must use it.
     - Test pelgrom_predicts_ff_cold (1.104 % predicted for the pair against 1.118 % over 200 samples). lavik size uses the pair convention (Sizing, Method, step 4), and test size_predicts_sigma holds its sigma/I against a 200-sample Monte Carlo of the sized element and reference at ff_cold.
   * - 15
     - A source longer than the 10 um model range cannot be looked up, and a 1.0 % sigma/I at the headroom's gm/ID needs about 10.1 um. The density of a stack of two 5.06 um devices, scaled from the 5 um tables, jumps where the length passes 10 um, so the area of the sized source steps as well.
     - moderate
     - The source becomes two equal devices in series, and the sizing record carries a series count, which the schematic writer and the layout generator expand into devices NAME_1 to NAME_n. The area search steps past the jump until the target sigma/I holds.
     - Test record_series_expands, the headroom tests on the series stack, and sign-off of the regenerated cells.
