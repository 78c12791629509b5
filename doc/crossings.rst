Crossings
=========

The sign-off corners pair slow transistors with cold, high passives and low
supply, and fast transistors with hot, low passives and high supply. The
crossings below take the other pairings that the specification's ranges allow,
and run each block's shortest bench once at each. They run outside CI with
``make crossings``, which writes one log a bench and corner to
``build/crossings``.

Every figure here is from ``make crossings`` on 2026-12-25 (``signoff sim
bench/crossings.toml BENCH --corner CORNER --samples 0 --at temp=T``): the drawn
ptat_core and ota extracted, the other blocks on the schematic with estimated
wire loads, no mismatch, each corner at its own temperature. The calib row was
run again after the bench was keyed by process (see below).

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
     - 63.1
     - 62.2
     - **56.2**
     - **59.4**
     - 64.0
     - 60.0
   * - headroom: common-mode margin for 60 dB (mV)
     - 310
     - 294
     - none
     - none
     - 333
     - 43
   * - loop: phase margin (deg), UGF (kHz)
     - 59.4, 31.0
     - 64.4, 26.6
     - 84.8, 16.4
     - 85.0, 15.2
     - 80.6, 29.0
     - 83.4, 17.8
   * - offset: residual (mV), code
     - -0.060, 31
     - -0.086, 31
     - 0.062, 30
     - 0.084, 31
     - -0.057, 33
     - -0.080, 33
   * - temperature: error (C), gate (kohm)
     - 0.308, 2.5
     - -0.328, 2.5
     - 0.284, 21.3
     - 0.302, 6.6
     - 0.148, 0.71
     - -0.066, 1.5
   * - calib: code errors (middle, boundary), largest PG move (mV)
     - 0, 0, 1.16
     - 0, 0, 1.06
     - 0, 0, 0.83
     - 0, 0, 0.62
     - 0, 0, 1.32
     - 0, 0, 1.24
   * - sensor: error (C), CAL_DONE (us), supply (uA), PG drift (mV)
     - 0.308, 362.0, 5.06, -0.52
     - -0.328, 362.0, 5.96, -0.35
     - 0.284, 362.0, 7.83, -0.21
     - 0.302, 362.0, 7.88, -0.67
     - 0.148, 362.0, 5.12, 1.59
     - -0.066, 362.0, 6.54, 1.16

Every whole-circuit figure meets its row at every crossing: the temperature
errors stay within 0.33 C, the calibration codes agree, PG holds within 1.6 mV,
CAL_DONE comes at 362 us, and the second enable gives the same code and error.
The supply current reaches 7.88 uA hot at 1.62 V, but the specification binds
it at typical only (6.32 uA).

Misses
------

The OTA's gain at its run output level falls under the 60 dB that the design
asks at 85 C and 1.62 V: 56.2 dB at ss with low passives and 59.4 dB at ff, so
no common mode gives 60 dB there. At ff, 1.98 V, 85 C with high passives the
60 dB window ends 43 mV below VA. The output sink's saturation margin is what
limits it (see the design failure "OTA gain short of 60 dB when hot at low
supply"). The miss stands in ``signoff/pending`` as ota_gain_hot. It moves no
row of the specification, because the benches measure the residual offset and
the temperature error through the closed loop.

The calib bench first failed at every crossing with "no target code for corner",
because its target codes were keyed by the sign-off corners' names. They are now
keyed by process, and the calib row above is from that second run.

The first headroom runs at the crossings put the OTA at the bench's fixed levels,
VA at 0.79 V and OUT 0.9 V below VDD, which are ss_cold's at -40 C. Hot, VA is
0.56 V and PG sits 0.69 to 0.88 V below VDD, so those runs understated the gain
(54.8 dB at ss_hot_low_rc). The crossings now set the levels from the loop's
operating point.
