CI time
=======

CI runs every step of this release in under five minutes on the 8-core machine. The table gives each step's processor time in core-minutes, measured with /usr/bin/time (user plus system time) on that machine, from a clean build folder. The whole .ci/run on a fresh clone with an empty HOME took 272 s of wall time and 19.2 core-minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall (s)
     - Core-minutes
   * - build
     - make schematics, netlists and layouts
     - 5.0
     - 0.08
   * - tables
     - bin/lavik characterise (8 jobs), with the source-bulk axis at five points
     - 215.7
     - 20.2
   * - sizing
     - bin/lavik size specs/dac6.spec, tables built
     - 42.6
     - 0.71
   * - plots
     - bin/lavik plot
     - 5.9
     - 0.10
   * - tests
     - make test, with the tables built
     - 76.3
     - 2.14
   * - schematic check
     - signoff sim signoff/dac6.toml unit --schematic, and startup
     - 3.9
     - 0.23
   * - drc
     - signoff run signoff/dac6.toml --only drc
     - 14.0
     - 0.51
   * - lvs
     - signoff run signoff/dac6.toml --only lvs
     - 1.9
     - 0.06
   * - pex
     - signoff run signoff/dac6.toml --only pex
     - 2.2
     - 0.06
   * - spec
     - signoff run signoff/dac6.toml --only spec
     - 5.4
     - 0.34
   * - sum
     -
     - 272.6
     - 19.17

Spread evenly, the sum is 2.4 minutes on 8 cores and 9.6 minutes on 2 cores. The tables are 30 ngspice runs of 9 to 13 s each (one device at one corner and temperature), and the Pelgrom Monte Carlo is 10 runs, a nominal run and four runs of 50 seeds for each device. Each run's sweeps are turned into tables in the one Tcl process that collects the runs, about 2.5 s a table, so the 30 tables hold that process for about 75 s. The tests include a 200-sample mirror Monte Carlo and start KLayout once for each refused layout description. The steps of the static bench under Monte Carlo, which will dominate CI, are not built yet.
