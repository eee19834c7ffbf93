Crossings and lots
==================

The five sign-off corners pair slow devices with low supply and worst-case
passives, and fast devices with high supply and best-case passives. The
specification's ranges allow other pairings too, so we ran each block's
shortest bench once more at six crossings that the corners do not hold, and
the production bench over its 30 seeds on slow and fast lots. Neither run is
part of CI, since together they take over an hour.

Crossings of the ranges
-----------------------

``make crossings`` (``crossings/run.sh``) ran ten benches with nominal devices
at each crossing: openloop, headroom, trim, decision, testnet, kick, monitor,
lvlshift, startup and follow. Supply and temperature crossings use
``signoff sim --at vdd=...`` on a locked corner, and the passives crossings
use corners of their own in ``crossings/passives.toml``, which sits outside
``signoff/`` so that CI does not run it. dvdd stays at its corner's value.
The core is the drawn and extracted one, and the other blocks are schematics.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - vdd
     - Temperature
     - Passives
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 125 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs

Every row that these benches feed was met at every crossing. The figures
below come from the run of 2026-12-25 on commit 43d2435 with
``crossings/run.sh`` as now committed (``--samples 0``), four benches at a
time. Each crossing took 5 to 8 minutes, and the last took 13 minutes while
other simulations shared the machine.

.. list-table:: Figures at the crossings (core extracted)
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
     - ff_hot_wcs
   * - dc_gain (dB)
     - >= 85
     - 129.3
     - 127.1
     - 126.9
     - 127.2
     - 129.0
     - 129.9
   * - ugf (MHz)
     - >= 4
     - 13.65
     - 6.94
     - 11.06
     - 6.51
     - 14.90
     - 7.74
   * - phase_margin (deg)
     - >= 55
     - 61.6
     - 58.0
     - 60.7
     - 57.2
     - 58.5
     - 69.0
   * - trim_range (mV)
     - >= 6
     - 7.73
     - 9.76
     - 7.63
     - 10.16
     - 7.42
     - 9.86
   * - trim_step (mV)
     - <= 0.4
     - 0.250
     - 0.316
     - 0.247
     - 0.328
     - 0.240
     - 0.319
   * - trim_monotonic (mV)
     - >= 0.001
     - 0.247
     - 0.312
     - 0.244
     - 0.325
     - 0.237
     - 0.315
   * - follow (mV)
     - <= 1.5
     - 0.130
     - 0.164
     - 0.129
     - 0.170
     - 0.126
     - 0.165
   * - startup (mV)
     - <= 1.5
     - 0.128
     - 0.163
     - 0.128
     - 0.169
     - 0.124
     - 0.163
   * - decision_wait (us)
     - <= 3000
     - 1830
     - 1529
     - 1202
     - 1591
     - 1748
     - 2355
   * - headroom (mV)
     - >= 50
     - 99.4
     - 98.9
     - 92.7
     - 105.4
     - 96.3
     - 106.0
   * - break_before_make (ns)
     - >= 20
     - 164.6
     - 227.9
     - 165.1
     - 277.3
     - 129.8
     - 234.2
   * - bridge_kick (uA)
     - <= 50
     - 17.4
     - 10.2
     - 15.9
     - 8.2
     - 18.8
     - 14.4
   * - monitor_supply (%)
     - <= 1
     - 0.0001
     - 0.0000
     - 0.0001
     - 0.0001
     - 0.0000
     - 0.0000
   * - monitor_reading (%)
     - <= 1
     - 0.021
     - 0.194
     - 0.208
     - 0.192
     - 0.266
     - 0.461
   * - shifter_hold, shifter_follow
     - >= 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - shifter_current (uA)
     - <= 2
     - 1.13
     - 0.35
     - 0.52
     - 0.35
     - 1.06
     - 0.72

The tightest figures sit where one would expect them. The phase margin is
lowest with slow devices, hot, against best-case passives (57.2 degrees at
ss_hot_bcs), where the nulling resistor is at its low end and the output
pole has moved least. The decision time is longest at ff_hot_wcs (2355 us
within the procedure's 3 ms wait), where the larger Miller capacitor slows the
open-loop output. Fast devices at 3.0 V and 125 C keep the UGF at 6.94 MHz and
the phase margin at 58.0 degrees, close to ff_hot at 3.6 V. The follow and
startup figures are the same buffer error at 1.7 V and are met with ten times
their margin everywhere, and follow_tt, a typical-corner row, was printed here
only because the follow bench feeds it.

Slow and fast lots
------------------

``make seeds-corners`` (``crossings/seeds.sh``) ran the production bench over
its 30 fixed seeds at ss_hot and at ff_cold, four seeds at a time, with the
core extracted. The tester's search runs at 27 C on these lots, and the code
is then held over -40 to 125 C and 3.0 to 3.6 V, as at tt. The tt column is
the CI run that the README names.

.. list-table:: Production over 30 seeds
   :header-rows: 1

   * - Lot
     - Worst residual at 27 C (uV, limit 400)
     - Worst held offset (mV, limit 1.5)
     - Run
   * - tt
     - 131.45 (sample 11)
     - 0.298 (sample 17)
     - CI run of the README
   * - ss (ss_hot corner)
     - 135.28 (sample 11)
     - 0.321 (sample 17)
     - ``make seeds-corners``, 2026-12-25, commit 43d2435
   * - ff (ff_cold corner)
     - 133.29 (sample 27)
     - 0.275 (sample 17)
     - ``make seeds-corners``, 2026-12-25, commit 43d2435

Each run prints the chosen code beside the code of smallest offset in a sweep
of the trim bench. That sweep runs at the corner's own temperature, 125 C at
ss_hot and -40 C at ff_cold, while the search runs at 27 C, so the two need
not agree there. At ss_hot they differed by one code for 6 of the 30 seeds
(samples 3, 5, 7, 9, 17 and 29). Each of those six read at most 114 uV at
1.7 V and 27 C with its chosen code. That is less than half of the smallest
step between adjacent codes on this lot (0.244 mV at ss_cold_bcs above, row
trim_monotonic), and the step grows with temperature, so the chosen code was
the nearer one at 27 C. At ff_cold the two differed for 3 seeds (samples 6,
13 and 27). Samples 6 and 13 read 78 uV with their chosen codes, again under
half a step. Sample 27 read 131 uV, close to half a step at 27 C, where the comparator's decision and the buffer's offset part by their
finite-gain and common-mode terms, so either code would have met the 400 uV
row. A production run took 183 to 242 s at ss_hot and 200 to 235 s at
ff_cold, with eight simulations sharing the machine.

Those runs had the sweep inside the production bench. It has since moved to
``make sweep-compare``, which runs at tt, so ``make seeds-corners`` now prints
the residual and held offsets alone.
