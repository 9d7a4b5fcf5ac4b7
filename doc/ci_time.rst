CI time
=======

CI runs every step of this release in about 47 minutes on the 8-core machine. The whole .ci/run of commit 55577cf on a fresh clone with an empty HOME took 2,798 s of wall time and 182.9 core-minutes (user plus system time, /usr/bin/time); that of commit cf78478, with the busy bench listed after the static bench in the sign-off configuration, took 2,971 s and 192.3 core-minutes. The tables below give each bench's time a run, with one ngspice thread a run, and each step's wall time in that CI run, read from the times of the files each step wrote.

.. list-table:: Bench runs, one thread each, on the schematic
   :header-rows: 1

   * - Bench
     - Analysis
     - Run (s)
     - Runs in CI
   * - static
     - a cold operating point, then a nested DC sweep of 132 points
     - 11.6 to 17.9 alone: 17.9, 12.3 and 11.7 for the nominal runs at tt, ss_hot and ff_cold, 12.3, 17.7 and 11.6 for their first samples; 16 on average over 127 runs with eight at a time
     - 127 in make elements, 127 in the signoff run, 7 for the L-halved fault, 6 in the tests
   * - settle
     - 45 ns at a step of 50 ps, then two holds of 210 and 230 ns at 1 ns
     - 40 to 48 (tt, ss_hot, ff_hot)
     - 7 in the signoff run, 3 in the prediction tests, 1 more for the accuracy run, 7 in test driver_eighth_survives, 14 for the driver fault entries
   * - settle, accuracy run
     - as settle at a step of 12.5 ps, ss_hot
     - 107
     - 1
   * - busy
     - 2065 ns at a step of 0.2 ns
     - 435 (tt)
     - 3 in the signoff run
   * - busy, short
     - 265 ns at a step of 0.2 ns
     - 70 (tt)
     - 1 in the tests
   * - dynamic
     - 697 ns at a step of 0.2 ns
     - 172 (tt)
     - 1 in the signoff run, 1 in the tests
   * - ramp
     - 20 us at 20 ns
     - 18 (tt)
     - 7 in the signoff run

The static runs alone were the decks that the CI run of commit 55577cf left in build/signoff/dac6/spec/static, run one after another on an otherwise idle machine. The spread comes from the cold operating point, which some samples reach only through source stepping or ngspice's transient fallback. The 127 static runs of a ``signoff sim`` took 4 minutes 23 s of wall time and 33.7 core-minutes on 8 cores, in a run of the same bench before its voltage tolerance was tightened to 1 nV. The settle, busy, dynamic and ramp times are those of commit 9a14f4a, whose benches this release keeps.

.. list-table:: Steps of the CI run of commit 55577cf
   :header-rows: 1

   * - Step
     - Command
     - Wall (s)
   * - tables
     - make tables (8 jobs), after the set-up
     - 277
   * - sizing
     - make sizing
     - 113
   * - elements
     - make elements: the netlists, 127 static runs and lavik elements
     - 343
   * - tests
     - tclsh tests/all.tcl
     - 986
   * - unit and startup
     - signoff sim of the unit and startup benches
     - about 5
   * - spec
     - the spec check of signoff run
     - 845
   * - faults
     - the faults check of signoff run: unit_l_halved, driver_eighth_up and driver_eighth_down
     - 218
   * - the rest
     - the build of make signoff, drc, lvs and pex
     - about 15

The core-minutes of each step were not measured apart. Spread evenly, the 182.9 core-minutes are 23 minutes on 8 cores and 91 minutes on 2 cores. On 8 cores the run takes about twice the even share, because the tests run their benches four or fewer at a time and the three busy runs of the spec check take 7.3 minutes each. Of the core-minutes the static bench takes about 70: 127 runs in make elements, 127 in the spec check, and the fault and test runs. Listing the busy and dynamic benches first in the sign-off configuration cut the spec check from 912 s (commit cf78478) to 845 s.
