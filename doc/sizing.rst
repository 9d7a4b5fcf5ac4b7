Sizing
======

``lavik size specs/dac6.spec`` sizes the element and the bias cell of dac6 from its specification file, the device tables and the Pelgrom fit of ``lavik characterise``. It writes the sizing record designs/dac6/sizing.tcl, from which the schematics and layouts are generated, and a report (build/size/dac6.txt) that prints every equation with its numbers and the table points it used. ``make sizing`` reruns it when the specification, the sizing code or the tables change.

Specification file
------------------

The file holds one key a line, a value and its unit. Values are kept in the first unit listed below.

.. list-table::
   :header-rows: 1

   * - Key
     - Units
     - Range
     - dac6
   * - resolution
     - bit
     - 2 to 10
     - 6
   * - full_scale_current
     - uA, nA, mA
     - 1 to 10,000 uA
     - 252 uA
   * - full_scale_tolerance
     - %
     - 0.1 to 50
     - 10 %
   * - reference_current
     - uA, nA
     - 0.1 to 100 uA
     - 4 uA
   * - load_resistance, load_capacitance
     - ohm, kohm; fF, pF
     - 10 ohm to 100 kohm; 1 fF to 100 pF
     - 1 kohm, 300 fF
   * - supply_min, supply_nominal, supply_max
     - V, mV
     - 0.8 to 1.32 V
     - 1.08, 1.2, 1.32 V
   * - temperature_min, temperature_max
     - C
     - -55 to 125 C
     - -20, 85 C
   * - settling_time
     - ns, ps
     - 0.1 to 1,000 ns
     - 5 ns
   * - sample_rate
     - MS/s, kS/s
     - 1 kS/s to 10,000 MS/s
     - 100 MS/s
   * - sigma_unit, sigma_samples
     - %; samples
     - 0.01 to 10 %; 10 to 1,000
     - 1.0 %, 40
   * - inl, dnl
     - LSB
     - 0.01 to 10
     - 0.25, 0.25
   * - area
     - um2, mm2
     - 100 um2 to 10 mm2
     - 0.03 mm2

Each ``corner`` line gives a name, a process (tt, ss, ff, sf or fs), a supply in V and a temperature in C, and ``mismatch_corners`` names the corners of the Monte Carlo rows. The corners and limits of specs/dac6.spec are those of the sign-off limits, which a test compares line by line. A missing key, a value without its unit, in the wrong unit or out of range, a corner outside the supply or temperature range, and an unreadable line stop the sizing with the file and line named. Nothing is written unless every step succeeds.

Method
------

The sizing follows ten steps. Every device is looked up in the tables at its own bias, and every check runs at each of the seven corners.

1. The unit current is Iu = IFS / (2^N - 1). The reference current must equal it, because the bias cell mirrors it 1:1.
2. The lowest output voltage is VOUT,min = VDD - IFS (1 + tolerance) RL. The on switch has its gate at VDD, so VX = VDD - VGS,sw, where VGS,sw is found at ID/W = Iu / W, VDS = VOUT,min - VX and VSB = VX. The switch is 0.13 um long, with fingers of at most 2.5 um.
3. The source gm/ID is the lowest at which three margins hold at every corner: NS at least the source's vdsat, VX - NS at least the cascode's vdsat plus 50 mV, and VBN - NREF at least the reference cascode's vdsat plus 50 mV. NS and NREF follow from VCAS through the two cascodes at their own source voltages. The VCAS diode is chosen among nine lengths (0.35 to 10 um) as the one whose window of widths, common to all corners, is widest, and its width is the geometric mean of that window. The gm/ID is scanned upwards from 3.5 1/V, then searched around the best point and bisected to 0.02 1/V. The switch is the narrowest of 2, 3, 4, 5, 6, 7, 8, 10 and 12 um with which these margins can be met.
4. The source area sets the sigma/I row's own quantity, element 31 against the four-unit reference, at the mismatch corner of highest gm/ID. For m fingers and n devices in series, sigma_pair^2 = ((gm/ID AVT)^2 + AB^2) / (W L) + (AW / W)^2 m / n + (AL / L)^2 n / m with the pair coefficients of the fit, sigma_d = sigma_pair / sqrt(2) and sigma_row = sigma_d sqrt(1 + 1/4). The target is the limit divided by 1.43, which covers the 11 % spread of a 40-sample estimate.
5. W and L come from the current density at tt at the chosen gm/ID (VDS 0.3 V). A device longer than 10 um is composed of n equal devices in series, and one wider than 10 um of equal fingers. A stack of n devices of L/n is taken as one device of length L, whose density at a given inversion level is that of L/n divided by n.
6. The cascode runs at gm/ID 28 at tt, in weak inversion for a low vdsat, and its length is the shortest of 1, 1.5, 2, 3 and 4 um for which Zu = r + (1 + (gm + gmb) r) / gds, from the source up through cascode and switch, exceeds N^2 RL / (4 x 0.05) at every corner. A series source enters this sum device by device, each bottom device's drain found by bisection at the stack current with its gate at VBN. A cascode length that leaves a margin of step 3 less than 10 mV short is passed over for the next length, while a wider miss moves on to the next switch.
7. The drivers have eight fingers of at least 0.15 um, so that one finger, an eighth, is still a legal device. The finger is the narrowest of nine widths that keeps the predicted settling within 70 % of the settling time at the slowest corner. Where no driver reaches that share, because the load and VX rather than the gate set the settling, the narrowest finger within 0.05 ns of the fastest is taken and the report names the share as missed. The specification is refused only where the fastest driver misses the settling time itself. The input inverter has four fingers of the same width.
8. The bias lines come before the driver is chosen and again after it. VLOW is made by a flipped follower: MLF, fed with Iu from the mirror leg MP3 at its drain VLA, holds VLOW one VGS under VLG, the gate voltage of the long diode MLG, and MLS, whose gate is VLA, sinks whatever the drivers push into VLOW. A plain diode cannot do it, because an NMOS at 0.3 V of gate voltage carries about 0.6 nA/um at ss_cold. Each falling switch gate brings Q = C_gate,off (VDD - VLOW) into VLOW, with the switch gate and both driver drains in C_gate,off. At the sample rate with every element toggling, MLS sinks Iu + N Q f, and the drift is the rise of VLOW from Iu to that current, found through the follower loop with the mirror PMOS at its new drain voltage. The step is N Q over the PMOS capacitor on VLOW (gate on VLOW, drain, source and well on VDD). VLOW,max = VLOW + step + drift, and the driver NMOS must keep VDD - VLOW,max - Vth(VSB = VLOW,max) of at least 150 mV at every corner. VCAS takes N C_gd,c dVX from the cascodes, where dVX = C_gs,sw (VDD - VLOW) / C_X is the jump of VX through the on switch, over the cascode gates and the NMOS capacitor on VCAS. VBN follows VCAS through the reference cascode divided by gm r of the reference, whose 0.5 mV budget therefore sizes the VCAS capacitor. The VLOW reference diode is the narrowest of ten widths at 10 um (the highest VLOW) that keeps every rule, the sink the narrowest of sixteen widths that keeps MP3 50 mV inside saturation at the full charge current, and each capacitor has the fewest fingers of 10/10 um that meet its budget. The capacitor on VBN is one finger, because VBN moves through MRC and its own capacitor only filters.
9. The settling time is t = t_gate + RL (CL + C_DAC) ln((IFS RL + V_kick) / (0.5 LSB RL)), with V_kick = N C_gd,sw (VDD - VLOW) / (CL + C_DAC), and t_gate the time for the driver NMOS (source at VLOW) to pull the off-going gate to mid-swing. The down step waits for the input inverter as well. C_DAC = N (C_dd,sw + C_X / A_sw): the on switch is a common-gate stage of gain A_sw = (gm + gmb) / gds, and it shows the capacitance of VX (cascode drain, switch sources and the on switch's gate-source capacitance) at the output divided by that gain. The same equation is evaluated with one element's drivers at one finger of 0.15 um.
10. The area is an estimate from device footprints: an array of N + 4 sites with one ring of dummies, each site twice the footprint of source and cascode, plus a switch row and a bias cell at three times their footprints, the bias-line capacitors at 1.2 times their gate area, and a 2.4 um guard ring.

An infeasible specification is refused with its binding constraint, for example ``infeasible: headroom at ss_hot, the source is 4.1 mV short with a 12 um switch``. The headroom, output resistance, settling, area, INL and DNL are each checked against the specification.

Result
------

The figures below are the report of ``make sizing`` for specs/dac6.spec.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Note
   * - source, mirror
     - 2.03
     - 5.06
     - 1
     - two in series, 10.12 um in all
   * - cascode
     - 33.88
     - 1
     - 4
     - gm/ID 28 at tt
   * - switch
     - 2
     - 0.13
     - 2
     -
   * - driver_n, driver_p
     - 1.2
     - 0.13
     - 8
     - the floor of eight fingers of 0.15 um
   * - inverter_n, inverter_p
     - 0.6
     - 0.13
     - 4
     -
   * - vcas_diode
     - 0.16
     - 0.5
     - 1
     -
   * - vlow_reference
     - 1.2
     - 10
     - 1
     - the narrowest that keeps the overdrive rule
   * - vlow_follower
     - 4
     - 0.5
     - 1
     - fixed
   * - vlow_sink
     - 1
     - 0.13
     - 1
     - the narrowest that keeps MP3 saturated at 36 uA
   * - vlow_cap
     - 150
     - 10
     - 15
     - PMOS, 16.8 to 18.9 pF
   * - vcas_cap
     - 40
     - 10
     - 4
     - NMOS
   * - vbn_cap
     - 10
     - 10
     - 1
     - NMOS

The source runs at gm/ID 5.5 at tt and 6.7 at ff_cold, the mismatch corner of highest gm/ID, where the predicted sigma/I of the row is 0.677 % (target 0.699 %). The binding margin is the source's own saturation at ss_hot (0.5 mV), with the element cascode 2.6 mV over its rule there and the reference cascode 6.3 mV over at ff_hot. Zu is 128 to 429 Mohm against the 19.8 Mohm needed.

VLOW sits at 0.235 V (ss_cold) to 0.350 V (ss_hot). A full-scale step brings 3.7 to 5.7 fC a falling gate, and every element toggling at 100 MS/s pushes 23 to 36 uA into VLOW, which drifts by 7 to 28 mV. The VLOW step is 14 to 19 mV, and the driver NMOS keeps 190 mV of overdrive at ss_hot, its tightest corner, and 282 mV at ss_cold. The estimated VBN step is 0.19 to 0.48 mV.

The predicted settling is 3.16 to 3.83 ns, slowest at ff_hot on the down step, and the same with one element's drivers at one finger, because that element's own step re-enters the band before the full-scale tail does. No driver brings the slowest corner under the 3.5 ns share, because the output time constant of 0.60 to 0.73 ns, with the capacitance of VX seen through the on switch, sets the settling. The block is estimated at 27,667 um2 and draws 272 uA.

Asked for 0.25 % instead of 1.0 % (tests/cases/spec/quarter_percent.spec), the sizing refuses the specification for its settling: the larger source needs a 3 um cascode of 89.6 um to keep Zu and headroom, and the capacitance of VX then slows the outputs to 5.99 ns at ff_hot. That test is a listed miss. With the settling time at 10 ns (quarter_percent_slow.spec) the unit gate area grows 15.2 times, within 20 % of sixteen, and the source is four devices of 9.73 um in series (test size_quarter_percent_area).

Checks
------

The tests of ``make test`` hold the predictions against ngspice at one corner each, within 30 %.

.. list-table::
   :header-rows: 1

   * - Prediction
     - Compared with
     - Test
   * - sigma/I of the row at ff_cold
     - 200-sample Monte Carlo of the unit bench (element against the reference) at ff_cold
     - size_predicts_sigma
   * - full-scale current, N Iu
     - 63 times the unit bench's current at tt (within 2 %)
     - size_predicts_full_scale
   * - settling up and down at ss_hot
     - transient of one element with m = 63 and ideal bias lines at the bias cell's operating point, 1 kohm and 300 fF loads
     - size_predicts_settling_ss_hot
   * - Zu at tt
     - rout_mohm of the unit bench
     - size_predicts_rout_tt
   * - settling up and down, VLOW, VCAS and VBN steps, at tt and at the corner predicted slowest (ff_hot)
     - the settle bench of dac6 on the schematic
     - size_predicts_up_ns_tt and the like, ten in all

Step 8 is also held to its rules: a VLOW capacitor or a VCAS capacitor one finger smaller, a sink one width narrower and a reference diode one width narrower are each refused with the rule named (tests bias_refuses_smaller_vlow_cap, bias_refuses_smaller_vcas_cap, bias_refuses_narrower_sink and bias_refuses_higher_vlow), and the overdrive, the average current and the VLOW step are checked by hand at ss_cold (test bias_overdrive_by_hand).

The VBN estimate reads about 1.7 times the settle bench at tt and ff_hot (0.315 against 0.189 mV, and 0.483 against 0.290 mV, in the tests of this release). It takes the reference's full low-frequency transfer from VCAS, while VCAS recovers before VBN follows, so it errs on the safe side and sizes the VCAS capacitor larger than needed. The sizing does not yet use the simulated transfer. Both comparisons are listed misses of tests/misses.

Each equation is also compared with a hand calculation at one point, and every choice of a worst corner is tested with unequal values in both orders. The headroom tests of ``make test`` measure the three margins on the schematic at ss_hot, ss_cold and ff_hot.

The tables do not hold the series stack itself, so the source's vdsat and gate voltage in steps 3 and 5 come from the long-channel scaling of step 5. The headroom tests hold the real stack to the same rule on the schematic, with the top device's VDS against its vdsat.

On the schematic the sized design misses the rule at ss_hot, where the headroom tests (output at 0.80 V) leave the element cascode 44.7 mV short. There NS sits at 0.394 V against the predicted 0.359 V, VX at 0.531 V against 0.543 V, and the cascode's vdsat is 131 mV. The tables are made with 2 um wide devices, and the VCAS diode (0.16 um wide) and the cascode fingers (8.47 um) are far from that width, which is the likely cause. At ff_hot with the output forced to 0.80 V, which the sizing does not assume (its output is at VDD - 0.277 V), the source's top device is 38.3 mV under its vdsat. Both are listed misses of tests/misses. The rows unit_current, unit_rout, ref_match and startup_unit still hold at every corner after extraction (element current 3.988 to 4.025 uA, output resistance 139 to 649 Mohm, reference drain within -11.4 to 4.5 mV of the element drain, in the signoff run of this release).
