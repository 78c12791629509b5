Crossings
=========

The sign-off corners pair slow transistors with cold, high passives and low
supply, and fast transistors with hot, low passives and high supply. The
crossings below take the other pairings that the specification's ranges allow,
and run each block's shortest bench once at each. They run outside CI with
``make crossings``, which writes one log a bench and corner to
``build/crossings``.

Every figure here is from ``make crossings`` at commit 38fd1ae on 2026-12-25
(``signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0 --at
temp=T``), with all eight analog leaves extracted and estimated wire loads
between them, no mismatch, each corner at its own temperature.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_cold
     - ss, 1.62 V, -40 C, high (the sign-off corner, slow and cold)
   * - ss_cold_low_rc
     - ss, 1.62 V, -40 C, low
   * - ss_hot_low_rc
     - ss, 1.62 V, 85 C, low (least headroom of the output branch)
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C, low (fast and hot at low supply)
   * - ff_cold_high_rc
     - ff, 1.98 V, -40 C, high
   * - ff_hot_high_rc
     - ff, 1.98 V, 85 C, high

Results
-------

The headroom bench holds the OTA alone at the run levels of VA and PG that the
loop bench's operating point gives at each crossing (params vcm and vdrop of
``bench/crossings.toml``), and prints its gain there and the input common-mode
margin for 60 dB. The other benches run the whole circuit.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_hot_low_supply
     - ff_cold_high_rc
     - ff_hot_high_rc
   * - headroom: OTA gain (dB)
     - 86.9
     - 86.5
     - 84.2
     - 77.1
     - 84.7
     - 73.0
   * - headroom: common-mode margin for 60 dB (mV)
     - 430
     - 434
     - 363 or more
     - 362 or more
     - 473
     - 363 or more
   * - loop: phase margin (deg), UGF (kHz)
     - 58.7, 30.3
     - 64.0, 26.0
     - 84.0, 16.3
     - 84.4, **14.80**
     - 79.6, 27.9
     - 82.7, 17.2
   * - offset: residual (mV), code
     - 0.004, 30
     - 0.003, 30
     - 0.050, 30
     - -0.025, 30
     - 0.051, 30
     - 0.044, 30
   * - temperature: error (C), gate (kohm)
     - 0.238, 2.5
     - -0.284, 2.5
     - -0.158, 21.3
     - -0.488, 6.6
     - 0.246, 0.71
     - -0.039, 1.5
   * - calib: code errors (middle, boundary), largest PG move (mV)
     - 0, 0, 1.25
     - 0, 0, 1.15
     - 0, 0, 0.99
     - 0, 0, 1.39
     - 0, 0, 2.17
     - 0, 0, 2.05
   * - sensor: error (C), CAL_DONE (us), supply (uA), PG drift (mV)
     - 0.239, 362.0, 5.21, -1.20
     - -0.284, 362.0, 6.10, -1.00
     - -0.160, 362.0, 7.98, -1.10
     - -0.495, 362.0, 8.03, -1.32
     - 0.246, 362.0, 5.27, -2.19
     - -0.040, 362.0, 6.69, -2.36

Every whole-circuit figure meets its row at every crossing: the temperature
errors stay within 0.50 C, the calibration codes agree, PG holds within 2.4 mV,
CAL_DONE comes at 362 us, and the second enable gives the same code and error.
The supply current reaches 8.03 uA hot at 1.62 V, above 8 uA, but the
specification binds it at typical only (6.48 uA). The current with EN low
reaches 26.1 nA there and 44.9 nA at ff_hot_high_rc, under the 100 nA of the
project row that holds every corner. ``make crossings`` reports the sensor
bench as failed at those two crossings because it also judges the rows that
hold at typical only (supply_current and shutdown_current_typical) there.

Misses
------

The OTA's gain at its run output level holds 60 dB at every crossing since its
output source and sink were cascoded (73.0 dB at ff with high passives, 85 C).
Before, it was 56.2 dB at ss and 59.4 dB at ff hot at 1.62 V, and no common mode
gave 60 dB there (design failures "OTA gain short of 60 dB when hot at low
supply" and "Cascoded OTA output stage"). The common-mode sweep of the headroom
bench runs from 0.20 V to 1.40 V, so where the 60 dB window reaches its end
(hot, below VA) the margin is given as a lower bound.

The cascoded OTA has 1 to 2 % less transconductance, so the loop's unity-gain
frequency at fast, hot and 1.62 V is 14.80 kHz, just under the 15 kHz that the
release is designed for (15.2 kHz with the plain output stage, 14.95 kHz with
only the core and the OTA extracted). The sensor bench at that crossing reads
-0.49 C with CAL_DONE at 362.0 us, so the release still settles.

The calib bench first failed at every crossing with "no target code for corner",
because its target codes were keyed by the sign-off corners' names. They are now
keyed by process.

The first headroom runs at the crossings put the OTA at the bench's fixed levels,
VA at 0.79 V and OUT 0.9 V below VDD, which are ss_cold's at -40 C. Hot, VA is
0.56 V and PG sits 0.69 to 0.88 V below VDD, so those runs understated the gain
(54.8 dB at ss_hot_low_rc). The crossings now set the levels from the loop's
operating point.
