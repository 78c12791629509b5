cairn-thermo datasheet
======================

cairn-thermo is a temperature sensor for a SKY130 microcontroller that delivers a PTAT voltage,
VPTAT, to the MCU's own ADC. A 1:24 pair of substrate pnp transistors develops VT ln 24, a
current-mirror OTA forces it across R1, and a matched pmos mirror copies the current three times
into R2, so VPTAT = 8 VT ln 24, about 2.2 mV/K. The OTA's offset would otherwise be the largest
error, so the sensor nulls it at every enable: a 6-bit current DAC in the OTA's loads is searched
while the mirror gates hold the loop's own operating point, and the code is then held. No factory
trim is stored, and one conversion from VPTAT to temperature serves every part.

Using the sensor
----------------

1. Supply VDD (1.62 to 1.98 V), a 100 kHz CLK and a 200 nA IBIAS from a pmos mirror output, with EN
   low until VDD is in that range (Power-up).
2. Raise EN. The sensor starts, calibrates and raises CAL_DONE 36 CLK cycles later (360 us).
3. After CAL_DONE, reset your 5 pF sampling capacitor to 0 V and connect it to VPTAT for 20 us.
4. Convert the reading with ``tsense.convert.temperature`` (``tsense/convert.py``, constants in
   ``tsense/convert.json``). If your ADC's reference is not good to about 0.2 %, scale the reading
   first by a gain from one reading at 27 C (Reading VPTAT with the MCU's ADC).
5. Lower EN to stop the sensor. Every node then sits at a rail or on a diode, so the sensor draws
   only leakage (1.5 nA at tt), and the next rising edge of EN calibrates again.

The sampling gate in the benches is 2.0 kohm at tt and 27 C. VPTAT's own output resistance, about
300 kohm, sets the settling of the 5 pF, so any gate up to about 20 kohm gives the same reading
(the crossings run, in the document Crossings, at commit 38fd1ae).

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
     - Bias reference, counted in the supply current. Feed it from a current source whose compliance
       ends at VDD, such as a pmos mirror output, because the sensor opens the pin while EN is low
   * - VPTAT
     - output
     - 0.52 V at -40 C, 0.66 V at 27 C, 0.79 V at 85 C
     - PTAT voltage for a 5 pF sampling capacitor
   * - CAL_DONE
     - output
     - CMOS
     - High once the code is held and the loop has settled

Operating sequence
------------------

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
     - EN is synchronised. The start-up circuit pulls PG down until the core carries about 280 nA
       (234 to 328 nA over the corners), and the loop settles closed. With the loop's phase
       margin of 77 degrees or more in every part, the kick fires once.
   * - Search
     - 24
     - PG holds its own value, the OTA inputs are shorted at VA and the comparator is on. Six bits,
       MSB first, four cycles each: the trial code, half an LSB below the code, is applied and OUT
       is preset to PG for about 0.2 us at the same edge. The comparator is sampled two cycles
       after the trial, and the bit is kept unless OUT rose above PG.
   * - Release
     - 6
     - The comparator is off, the OTA inputs return to VB and VA, and OUT drives PG again.
   * - Done
     - until EN falls
     - CAL_DONE is high and the code is held.

EN to CAL_DONE is 36 cycles (360 us at 100 kHz). With EN at the end of a 10 us supply ramp, CAL_DONE
comes at 362 us at every corner. The held gate voltage PG moves by at most 2.1 mV over the search,
because the preset joins OUT to PG for only about 0.2 us at each trial edge.

.. image:: calibration_tt.png

The figure above shows one calibration at tt with an offset aimed at code 45: OUT swings to either
side of the held PG at each trial, and the code settles bit by bit (``doc/plot_calibration.py``).

Power-up
--------

EN must rise only once VDD is within 1.62 to 1.98 V. The MCU's register reset keeps EN low while
VDD ramps, so an EN driven from a register meets this rule without further care.

If EN is high through a slow supply ramp (1 ms), the search runs while VDD is only 0.9 to 1.3 V,
and CAL_DONE can rise with a wrong code. In the design review's run of such a ramp the reading
was off by -20 C at ss_cold and +12.6 C at tt (Design review, DR23). The next enable, at full
supply, calibrates correctly, so lowering and raising EN once recovers the part. This case lies
outside the sensor's operating conditions, and no bench of the project runs it.

Characteristics
---------------

Every figure in this table is from the clean-clone CI run of commit c208e2f on 2026-12-26 (``bash
.ci/run``, which runs ``signoff run`` on ``signoff/tsense.toml`` and on the configuration of each
drawn leaf), and every row there passed. The source column says what was simulated: "extracted"
is all eight analog leaves from their capacitance-only extraction, with estimated wire loads on
the nets between them. Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), and rows with
mismatch use 20 fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 26 10 18 12

   * - Parameter
     - Condition
     - Limit
     - Value
     - Source
   * - Temperature error, untrimmed
     - -40, 27 and 85 C, three corners, 20 samples each
     - within 3 C
     - -1.82 to 1.73 C
     - extracted
   * - Temperature error, whole circuit from power-up
     - tt, ss_cold, ff_hot, no mismatch
     - within 3 C
     - -0.23 to 0.25 C
     - extracted
   * - Temperature error, whole circuit from power-up
     - three corners, 20 samples each
     - within 3 C
     - -1.91 to 2.17 C
     - extracted
   * - Second reading less the first, after a 30 us disable
     - three corners, 20 samples each
     - within 0.1 C
     - -0.0003 to 0.0001 C
     - extracted
   * - Temperature error after a 30 us disable
     - three corners
     - within 3 C
     - -0.23 to 0.25 C
     - extracted
   * - Indicated-temperature shift, 1.62 to 1.98 V
     - 27 C, three corners
     - within 1.5 C
     - 0.185 to 0.190 C
     - extracted
   * - Residual offset after calibration
     - three corners, 20 samples each
     - within 0.5 mV
     - -0.155 to 0.150 mV
     - extracted
   * - Calibration code, transient less DC search
     - three corners, an offset mid-code and one a quarter LSB below a boundary
     - 0
     - 0
     - extracted
   * - Held PG drift over the search
     - three corners
     - within 3 mV
     - -2.06 to -1.18 mV
     - extracted
   * - CAL_DONE after the start of a 10 us supply ramp
     - three corners
     - at most 400 us
     - 362.0 us
     - extracted
   * - CAL_DONE with the clock 5 % slow (95 kHz)
     - three corners
     - at most 400 us
     - 380.4 us
     - extracted
   * - Supply current after calibration, IBIAS included
     - tt, 1.8 V, 27 C
     - at most 8 uA (stretch 4 uA)
     - 6.48 uA
     - extracted
   * - Supply current with EN low
     - tt; three corners
     - at most 10 nA at tt, 100 nA at every corner
     - 1.51 nA at tt; 1.29 to 44.8 nA
     - extracted
   * - Energy of one reading, EN to the end of the acquisition
     - tt; three corners
     - none
     - 4.56 nJ at tt; 3.33 to 6.15 nJ
     - extracted
   * - Loop phase margin
     - -40 and 85 C, three corners
     - at least 55 degrees
     - 78.6 to 84.4 degrees
     - extracted
   * - Loop phase margin
     - -40 and 85 C, three corners, 20 samples each
     - at least 55 degrees
     - 77.2 to 84.7 degrees
     - extracted
   * - OTA input common-mode margin for 60 dB
     - ss, 1.62 V, -40 C
     - at least 0 mV
     - 430 mV
     - extracted ota
   * - Model less transistors, temperature error
     - tt, no mismatch, -40, 27 and 85 C
     - within 0.5 C
     - 0.025 C
     - model and extracted
   * - Temperature error after a one-point trim at 27 C, three sigma
     - 200 model samples, each corner
     - at most 1 C (stretch)
     - 1.44 to 1.47 C, not met
     - model
   * - Resolution, rms
     - tt, 5 pF and the sampling gate, 1 Hz to 100 MHz
     - none
     - 0.11 C (estimate from .noise)
     - model's noise run
   * - Logic bench failures and unknown outputs after reset
     - RTL, 896 offsets, 44 early EN drops
     - 0 and 0
     - 0 and 0
     - RTL
   * - Setup and hold slack of the routed FSM, 5 % derate
     - slow and fast corners, 100 kHz
     - at least 0 ns
     - 4.31 ns and 0.160 ns
     - routed block
   * - Routing, DRC and antenna violations of the routed FSM
     - sky130hd, stock flow
     - 0
     - 0
     - routed block

The temperature error over the 20 mismatch samples at each corner and temperature, and VPTAT itself,
are plotted below from the same run (``doc/plot_results.py``).

.. image:: temp_error.png

.. image:: vptat_corners.png

Reading VPTAT with the MCU's ADC
--------------------------------

The specification's 3 C is the error of VPTAT itself at the end of the acquisition, and your ADC
adds its own error to it. VPTAT moves by only 2.2 mV/K, about 0.28 % of its value at 85 C, so a
small gain or reference error of the ADC costs whole degrees. A gain or reference error e
reads VPTAT (1 + e), and an offset adds to every reading. The table gives the cost of each in
indicated temperature, computed with the conversion's own constants. It is generated by
``python3 -m tsense.convert --adc-table``, and positive values read high.

.. list-table::
   :header-rows: 1

   * - ADC error
     - -40 C
     - 27 C
     - 85 C
   * - Gain or reference, +0.1 %
     - +0.24 C
     - +0.30 C
     - +0.36 C
   * - Gain or reference, -0.1 %
     - -0.24 C
     - -0.30 C
     - -0.36 C
   * - Gain or reference, +1 %
     - +2.35 C
     - +3.02 C
     - +3.60 C
   * - Gain or reference, -1 %
     - -2.35 C
     - -3.02 C
     - -3.60 C
   * - Gain or reference, +1 %, trimmed at 27 C
     - 0.00 C
     - 0.00 C
     - 0.00 C
   * - Offset, +1 mV
     - +0.45 C
     - +0.45 C
     - +0.45 C
   * - Offset, -1 mV
     - -0.45 C
     - -0.45 C
     - -0.45 C
   * - Offset, +1 mV, trimmed at 27 C
     - +0.10 C
     - 0.00 C
     - -0.09 C
   * - Offset, -1 mV, trimmed at 27 C
     - -0.10 C
     - 0.00 C
     - +0.09 C

The worst untrimmed reading in Characteristics is 2.17 C (the whole circuit at ss_cold over 20
samples), which leaves 0.83 C of the 3 C for the ADC. A gain and reference error within 0.1 % together with an offset within 1 mV costs at most
0.81 C at 85 C (the 0.1 % row plus the 1 mV row), which fits. A reference specified to
within 1 % costs up to 3.6 C at 85 C by itself, more than the whole limit, so an MCU with such a
reference needs the one-point trim below whenever it reads VPTAT.

A gain error of a PTAT voltage scales the reading about absolute zero, so the error it causes
grows in proportion to absolute temperature, and one reading at a known temperature sets the
gain. Take one reading with the part held at 27 C, compute ``gain =
tsense.convert.trim_gain(reading)``, and multiply every later reading by ``gain`` before you
convert it. The trim removes the ADC's gain and reference error, as the trimmed gain row shows,
and the gain part of the sensor's own error with it (Limitations gives what it leaves of the
sensor's error).

The trim does not remove an ADC offset. Untrimmed, an offset costs the same 0.45 C per mV at every
temperature. The trim absorbs it at 27 C by scaling the gain, so a PTAT reading turns the offset
into an error that grows with the distance from 27 C. What remains in the scaled reading is
(1 - T/T27) of the offset, with T and T27 (300.15 K) in kelvins. That is 0.10 C per mV at -40 C and 0.09 C
per mV of the opposite sign at 85 C, as the trimmed offset rows show.

Stability
---------

The loop is the OTA driving the mirror gates, with the core's VB and VA as its inputs. Its least
margin is at ss_cold and -40 C, where the loop crosses unity at 32.8 kHz with 78.6 degrees of
margin (``doc/plot_loop.py``, same run). Hot, the margin is 82 to 84 degrees, and the unity-gain
frequency falls to 14.9 kHz at ff_hot, just under the 15 kHz that the release is designed for.
Over 20 mismatch samples at every corner, at -40 and 85 C, every part keeps 77.2 degrees or more.
The OTA's input switches set that spread: each passes VA to the input pair's 0.6 pF of gate, and
its nfet half is an lvt device, which conducts 19 uS or more at ss_cold in every part. With
minimum regular switches, below threshold there, the margin had ranged from 17 to 76 degrees.

.. image:: mismatch.png

The figure above shows the phase margin of every sample, and both readings of the whole circuit
over 20 samples at each corner (``doc/plot_mismatch.py``, same run).

.. image:: loop_ss_cold.png

Whole circuit
-------------

The figure below shows the whole circuit at tt from the start of the supply ramp: the kick and the
loop settling, PG held through the search, the code converging, the release, CAL_DONE and the first
reading; then EN low for 30 us and the same sequence again (``doc/plot_sensor.py``, same run).

.. image:: sensor_tt.png

.. image:: held_gate.png

Layout
------

Every analog leaf is drawn by ``layout/core.py`` from the kit's devices, and every whole-circuit
figure above simulates the eight extractions. Each leaf passes Magic's full DRC rules and the
kit's KLayout deck with zero errors, matches its schematic in netgen, and meets a row of its own
(``signoff/CELL.toml``, same run).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Placement
     - Own row
   * - ``ptat_core``
     - 164.5 x 221.4 um
     - 36,421 um2
     - 5x5 pnp array in a ring of 24 dummies; mirror bank in four rows, one series device of every
       unit in each row, alternate rows mirrored
     - K to A ratio within 1 % of 3
   * - ``ptat_res``
     - 150.6 x 214.1 um
     - 32,256 um2
     - 22 strips of 5.73 um in one row, B B A B B A B B A B B, a dummy at each end
     - R2/R1 within 0.5 % of 8/3
   * - ``ota``
     - 75.0 x 30.0 um
     - 2,250 um2
     - input pair as A B B A A B B A fingers with end dummies; loads and their copies interdigitated
     - gain at the run output level at least 60 dB
   * - ``dac``
     - 89.8 x 109.5 um
     - 9,834 um2
     - 5x20 array of upright units, every bit's centroid at the centre, half cell in the middle,
       reference units spread through it, a ring of dummies
     - largest step error, 0.5 LSB without and 1 LSB with mismatch
   * - ``comparator``
     - 38.1 x 15.0 um
     - 571 um2
     - pair side by side between dummies over its mirror load
     - delay at 10 mV overdrive at most 2 us
   * - ``startup``
     - 50.3 x 17.0 um
     - 854 um2
     - pmos row over nmos row
     - kick released between 200 and 345 nA of core current
   * - ``bias``
     - 29.6 x 9.9 um
     - 294 um2
     - reference diode between two dummies
     - NB copy over IBIAS within 1 % of 0.5
   * - ``calsw``
     - 61.9 x 8.9 um
     - 549 um2
     - pmos row over nmos row, the preset delay's MIM capacitor at the end
     - PG step from one preset pulse within 0.5 mV

The leaves take 83,029 um2 in all, before the top level is drawn. The picture shows them at
one scale (``layout/plot_leaves.py``).

.. image:: leaves_layout.png

The FSM goes through the kit's stock OpenROAD flow on sky130hd: 120 logic cells in a 60 x 60 um
block.

.. image:: sar_fsm_routed.png

Limitations
-----------

Note the following before you design the sensor in:

- The supply current reaches 8.1 uA at ff, 1.98 V, 85 C, above the 8 uA that the specification
  gives at tt only, and the current with EN low reaches 45 nA there (35.6 to 55.4 nA over 20
  samples), most of it the leakage of the comparator's output pmos.
- The loop's unity-gain frequency is 14.9 kHz at ff, 85 C, just under the 15 kHz that the release
  is designed for, and PG is still settling by 4 to 7 mV a cycle when the hold starts there. Every
  whole-circuit figure is met there, and every part reads the same at its second enable.
- The one-point trim is not a way to reach 1 C. The model gives about 1.45 C at three sigma after a
  trim at 27 C, because each enable's residual offset is new and the trim removes the pnp's
  saturation-current error at 27 C only.
- The resolution is an estimate from .noise of the closed loop, because ngspice has no periodic
  noise analysis, and ngspice's poly resistors make almost no noise, so their thermal noise was
  added in the noise deck.
- The leaves are drawn and extracted, but the top level is not: the wiring between the leaves is
  still an estimate, and the extraction takes capacitance only.
- The comparator's delay at 10 mV overdrive is 1.72 us at ff_hot against the 2 us that its row
  allows, because of 4.9 fF of wiring on its slow node. Every calibration in CI holds its code.
