CI time
=======

CI runs every step of this release in under a minute on the 8-core machine. The table gives each step's processor time in core-minutes, measured with /usr/bin/time (user plus system time) on that machine, from a clean build folder. The whole .ci/run on a fresh clone with an empty HOME took 58.5 s of wall time and 1.76 core-minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall (s)
     - Core-minutes
   * - build
     - make all (schematics, netlists, layouts)
     - 5.0
     - 0.08
   * - tests
     - make test
     - 35.2
     - 0.60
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
     - 61.6
     - 1.88

Spread evenly, the sum is 0.24 minutes on 8 cores and 0.94 minutes on 2 cores. Most steps run serially, so the wall time on 8 cores stays near the measured minute. The tests spend most of their time starting KLayout once for each refused layout description. The steps of the static bench under Monte Carlo, which will dominate CI, are not built yet.
