CI time
=======

CI runs every step of this release in about 35 minutes on the 8-core machine. The whole .ci/run of commit 9a14f4a on a fresh clone with an empty HOME took 2,088 s of wall time and 98.1 core-minutes (user plus system time, /usr/bin/time). The tables below give each step's time and each bench's time a run, measured on that machine with one ngspice thread a run.

.. list-table:: Bench runs, one thread each, on the schematic
   :header-rows: 1

   * - Bench
     - Analysis
     - Run (s)
     - Runs in CI
   * - settle
     - 45 ns at a step of 50 ps, then two holds of 210 and 230 ns at 1 ns
     - 40 to 48 (tt, ss_hot, ff_hot)
     - 7 in the signoff run, 3 in the prediction tests, 1 more for the accuracy run, 7 with the driver fault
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

The settle runs were timed three at a time on an otherwise idle machine, the others alone, all from the netlists of this release. The settle step was chosen by the accuracy run (test settle_step_accuracy), which found 2.5 ps up and 0.9 ps down between 50 ps and 12.5 ps at ss_hot. A fixed step of 5 ps took 197 s a run on one thread.

.. list-table:: Steps of .ci/run
   :header-rows: 1

   * - Step
     - Command
     - Wall (s)
     - Core-minutes
   * - tables
     - bin/lavik characterise (8 jobs), with the source-bulk axis at five points
     - 215.7
     - 20.2
   * - sizing
     - bin/lavik size specs/dac6.spec, tables built
     - 114.4
     - 1.89
   * - build
     - make schematics, netlists and layouts
     - 5.0
     - 0.08
   * - tests
     - tclsh tests/all.tcl, everything built
     - 1,089
     - 35.9
   * - spec
     - signoff run signoff/dac6.toml --only spec
     - 633.2
     - 39.0
   * - drc
     - signoff run signoff/dac6.toml --only drc
     - 21.7
     - 0.69
   * - lvs and pex
     - signoff run signoff/dac6.toml --only lvs,pex
     - 3.7
     - 0.07

The tests row is the CI total less the other rows, not a run of its own. The spec row runs 7 settle, 7 ramp, 3 busy and 1 dynamic run besides the unit and startup benches, and the busy runs alone are about 22 core-minutes of it. Spread evenly, the 98.1 core-minutes are 12.3 minutes on 8 cores and 49 minutes on 2 cores. On 8 cores the run takes longer than that, because the busy runs (7.3 minutes each) and the tests' chains of bench runs leave cores idle. The static bench under Monte Carlo, which the plan expects to dominate, is not built yet.
