cairn-thermo datasheet
======================

cairn-thermo delivers a PTAT voltage to the MCU's ADC and nulls its own amplifier offset at
every enable. You enable it before each reading, wait for CAL_DONE, and sample VPTAT.

Operation
---------

A calibration runs after every rising edge of EN, counted in CLK cycles.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - Off
     - EN low
     - The FSM is cleared, PG is at VDD, VA and VB are at VSS, every branch is off, CAL_DONE is low.
   * - Start
     - 6
     - EN is synchronised. The start-up circuit pulls PG down until the core carries about 350 nA,
       and the loop settles closed.
   * - Search
     - 24
     - PG holds its own value, the OTA inputs are shorted at VA and the comparator is on. Six bits,
       MSB first, four cycles each: the trial code, half an LSB below the code, is applied and OUT
       is preset to PG for about 0.2 us at the same edge; the comparator is sampled two cycles
       after the trial; the bit is kept unless OUT rose above PG. PG moves by at most 1.6 mV over
       the search.
   * - Release
     - 6
     - The comparator is off, the OTA inputs return to VB and VA, and OUT drives PG again.
   * - Done
     - until EN falls
     - CAL_DONE is high and the code is held.

EN to CAL_DONE is 36 cycles (360 us at 100 kHz). With EN at the end of a 10 us supply ramp, the
sensor bench sees CAL_DONE at 362 us at every corner. Sample VPTAT after CAL_DONE: the bench resets
the 5 pF capacitor to 0 V and reads it for 20 us through a gate of 2.0 kohm at tt and 27 C (2.5 kohm
at ss_cold and -40 C), and the sample then lies within 0.1 mV of the settled VPTAT (temperature
bench, acquisition_error_mv and gate_ohm). VPTAT's own output resistance, about 300 kohm, sets the
settling, so a gate of up to about 20 kohm costs nothing.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Single supply
   * - VSS
     - ground
     - 0 V
     - Substrate and ground
   * - EN
     - input
     - CMOS
     - High enables the sensor and starts a calibration. Low clears the FSM asynchronously and
       turns every branch off. Hold EN low while VDD ramps.
   * - CLK
     - input
     - CMOS, 100 kHz
     - Calibration clock
   * - IBIAS
     - input
     - 200 nA into the pin
     - Bias reference, counted in the supply current
   * - VPTAT
     - output
     - 0.52 to 0.79 V
     - PTAT voltage, 2.2 mV/K, for a 5 pF sampling capacitor
   * - CAL_DONE
     - output
     - CMOS
     - High once the code is held and the loop has settled

Characteristics
---------------

All figures are from ``signoff run signoff/tsense.toml`` in the clean-clone CI run of commit
84d99ac on 2026-12-25, with the drawn ptat_core and ota extracted and the other blocks on the
schematic with estimated wire loads. Temperature errors use the single conversion in
``tsense/convert.json``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
   * - Temperature error, untrimmed
     - -40, 27 and 85 C, three corners, 20 mismatch samples each
     - -1.55 to 2.00 C
   * - Temperature error, whole circuit from power-up
     - tt, ss_cold, ff_hot, no mismatch
     - -0.45 to 0.31 C
   * - Residual offset after calibration
     - three corners, 20 samples each
     - -0.137 to 0.142 mV
   * - Supply-voltage shift of the reading
     - 1.62 to 1.98 V at 27 C
     - -0.70 to 0.29 C
   * - Supply current after calibration, IBIAS included
     - tt, 1.8 V, 27 C
     - 6.32 uA
   * - Loop phase margin
     - -40 and 85 C, three corners
     - 59.4 to 85.0 degrees
   * - OTA input common-mode margin
     - ss, 1.62 V, -40 C
     - 310 mV
   * - EN to CAL_DONE
     - every corner
     - 36 cycles

The figure below shows the whole circuit at tt from the start of the supply ramp: the kick and the
loop settling, PG held through the search while OUT moves to either side of it at each trial, the
code converging, the release, CAL_DONE and the first reading; then EN low for 30 us and the same
sequence again. It was drawn by ``doc/plot_sensor.py`` from the sensor bench's waveforms at tt in
the CI run named above.

.. image:: sensor_tt.png

The held gate voltage moves by at most 1.6 mV over the search at every corner, because the preset
joins OUT to PG for only about 0.2 us at each trial edge (``doc/plot_held_gate.py``, same run).

.. image:: held_gate.png

The loop's gain and phase at the slowest point, ss_cold and -40 C, cross unity at 31.0 kHz with
59.4 degrees of margin (``doc/plot_loop.py``, same run).

.. image:: loop_ss_cold.png
