Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The
table keeps each failing case they showed, the fix now in the design, and the
test or run that covers it. Runs named here are benches of
``signoff/tsense.toml`` and run in CI unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A comparator matched to a mirror unit puts about 5 pF on the OTA output,
       so later bits are decided on a stale output and the transient code
       leaves the DC code.
     - high
     - Comparator of two small lvt pmos on OUT and PG, about 7 fF on OUT by
       its gate area. OUT
       is preset to PG at each trial, and the FSM samples two full cycles after
       the trial.
     - ``calib`` at every corner (row calibration_code), with a second offset a
       quarter LSB below a code boundary (figure boundary_code_error) and OUT
       less PG printed at each sampling edge.
   * - DR2
     - At ss_cold a regular pfet_01v8 bank puts PG near 0.2 V, and the OTA
       output and pair lose their headroom.
     - high
     - pfet_01v8_lvt for the mirror bank, the OTA loads and the comparator; a
       regular nmos input pair. PG sits at 0.66 V at ss_cold.
     - ``headroom`` at ss_cold: row input_cm, with the gain at the run output
       level and the pair's and tail's margins.
   * - DR3
     - A hold current copied from IBIAS put the comparator threshold 60 to
       120 mV from the run point.
     - medium
     - The loop settles closed, PG then holds its own value, and the comparator
       compares OUT with PG.
     - ``offset`` prints the closed-loop V(VB) - V(VA) at every corner (row
       offset_residual).
   * - DR4
     - A set-compare-keep walk leaves a one-sided residual of up to one LSB,
       and the LSB grows with nVT.
     - high
     - The trial sits half an LSB below the code, so the held code is the
       nearest. The DAC unit is about 0.7 nA, for an LSB of 0.26 to 0.32 mV
       over the 20 samples at ff_hot and 85 C.
     - ``offset`` prints lsb_mv and the signed residual of all 20 samples at
       each corner; ``tests/test_search.py`` walks offsets 0.1 and 0.9 LSB past
       a code level in both directions.
   * - DR5
     - R2 near 600 kohm in silicon at ss_cold and -40 C leaves the 5 pF
       under-settled after 20 us.
     - medium
     - K = 3 and R2 = 8/3 R1, so R2 is 293 kohm.
     - ``temperature`` prints acquisition_error_mv, VPTAT at the end of the
       20 us acquisition less its settled value. The resistor's temperature
       coefficient, which ngspice drops, belongs to the model, which is not
       built yet (listed in ``signoff/pending``).
   * - DR6
     - The error budget worked at 27 C only, with the worst of 20 samples taken
       as 2 sigma.
     - high
     - Budget at 85 C with every term; K and R2/R1 tightened.
     - ``temperature``: 20 samples at -40, 27 and 85 C at every corner (row
       temp_error). The per-term sigma at 85 C comes with the model.
   * - DR7
     - The loop factor was written gm_P (R1 - VT/I) instead of gm_P R1.
     - medium
     - Formula corrected; unity-gain frequency above 15 kHz.
     - ``loop`` prints ugf_khz, pole_spread and ugf_hand_khz at -40 and 85 C at
       every corner (row phase_margin).
   * - DR8
     - A 64-code DC sweep in each of 180 runs does not fit the CI time.
     - medium
     - The DC search walks the six codes of the FSM. Planted faults aim at the
       offset bench.
     - CI time of each bench in the README.
   * - DR9
     - 60 to 90 pF on PG slows the loop, and six release cycles did not cover
       its settling.
     - medium
     - Six start and six release cycles with the loop's unity gain at 15.6 kHz
       or more; CAL_DONE 36 cycles after EN (see the design failure "Loop not
       settled when PG is held" for why the start grew).
     - ``sensor`` at every corner (rows startup and function).
   * - SR1
     - After a short disable VA is still charged, so a kick that watches VA
       does nothing and the OTA alone must pull PG down within the start.
     - high
     - VA and VB are pulled to VSS while EN is low, and the kick watches the
       core current through a small copy of the mirror, not VA.
     - ``sensor`` enables again 30 us after the reading, at every corner
       (-40 C at ss_cold), and the project rows reenable_error and
       reenable_code_shift judge the second reading.
   * - SR2
     - Calibration transients without mismatch keep code 100000, so miswired
       DAC bits pass every row.
     - high
     - The calibration bench adds a known offset to the OTA's input device in
       both the DC search and the transient.
     - ``calib`` aims at codes 45, 22 and 51 at tt, ss_cold and ff_hot: every
       bit is 1 and 0 somewhere, and reversing code[4:0] changes each code
       (row calibration_code). A second offset a quarter LSB below a code
       boundary is judged by the project row calibration_boundary.
   * - DR10
     - The preset switch joined OUT to the held PG for a whole cycle while the
       trial code unbalanced the OTA, so PG crept by 16 to 19 mV over the
       search and VPTAT sagged to 0.59 V at tt. A preset at the kept code or
       a separate preset cycle does not help.
     - high
     - The preset switch is driven by a one-shot of about 0.2 us fired on the
       rising edge of PRESET, made in ``calsw`` from a starved inverter (one
       NB unit into 14 fF) and a NOR. PG now moves by at most 1.4 mV.
     - ``sensor`` prints pg_drift_mv at every corner (project row
       held_gate_drift, within 3 mV); ``calib`` prints the largest PG move
       (project row held_gate_move, at most 3 mV) with calibration_code and
       calibration_boundary.
   * - DR14
     - With one four-device stack a unit in one row, A and B cannot share a
       centroid. The estimated wire loads sit between blocks, so extraction of
       the core covers none of them. The stacks' inner nodes carry about 20 fF.
     - low
     - The mirror bank is drawn in four rows, one series device of every unit
       in each row, alternate rows mirrored, a dummy at each end. The wire
       loads stay in ``tsense_analog`` until the top level is drawn. The
       inner nodes of the A and B stacks extract at 16 to 29 fF (extraction
       of the CI run of commit 9f01037).
     - DRC and LVS of ``ptat_core`` (``signoff/ptat_core.toml``, with its row
       k_ratio); ``loop`` on the extracted leaves at ss_cold and -40 C (row
       phase_margin, 58.7 degrees in the CI run of commit 38fd1ae).
   * - CR1
     - The sensor and temperature benches stated a 2 kohm sampling gate, but
       the gate measured 0.47 kohm at tt and 0.66 V.
     - low
     - The gate is nfet w 1.1 and pfet w 2.2, 1.98 kohm at tt and 0.66 V.
     - ``temperature`` prints gate_ohm, the resistance of an identical gate
       held on at the settled VPTAT, in every run.
   * - CR2
     - The minimum-size logic inverters and switches in bias, calsw,
       comparator and startup had only a group label, not a reason for their
       size.
     - low
     - Each device has its reason beside it.
     - Read in the netlists.
   * - DR11
     - A model that measures the pnp area ratio, the K ratio and R2/R1 through
       the blocks follows a netlist with one Q2 unit open (23 units, readings
       3 to 5 C low), so agreement stays near zero and the slip is not caught.
     - high
     - The model bench simulates unit devices only (a pnp unit against
       emitter current, a four-device mirror unit, a resistor unit, the OTA
       with its DAC and bias) and keeps 24, K = 3 and 8/3 as its own
       constants. The unit draws give only the spread.
     - ``model`` at every corner (row model_agreement at tt). The planted
       fault ``tests/faults/model_q2_unit_open.patch`` leaves one Q2 emitter
       off VE2 in layout and schematic alike. On a patched copy the
       transistors read -3.2, -4.0 and -4.8 C and agreement_c is 4.80 C.
   * - DR12
     - At typical without mismatch the conversion was fitted on the same
       circuit, so the transistor error is at most 0.03 C. A model with a
       zero residual would be off by up to half an LSB, 0.51 C at 85 C.
     - medium
     - The model takes the OTA's loop error at code 100000, the LSB and the
       half cell's step from a run of the OTA, DAC and bias, and replays the
       FSM's six trials on them. At tt it holds code 32 with a residual of
       -0.048 to -0.052 mV, against -0.049 to -0.051 mV on the transistors.
       Its 200-sample sigma is printed and gates nothing.
     - ``model`` prints model_error and transistor_error at -40, 27 and 85 C,
       agreement_c and sigma_untrimmed at each temperature. The search replay
       has pytest cases in ``tests/test_model.py``.
   * - DR13
     - The kit ties the pnp's XTI to its saturation-current draw (0.95 times
       at 27 C, 1.83 times at 85 C), and each enable runs its own search, so
       a one-point trim at 27 C leaves about 1.4 C at three sigma, not 0.2 C.
       A 25 kHz noise band from the 20 us acquisition cuts into the loop's
       band.
     - medium
     - The model keeps the model card's tie (XTI of 5 about 30 C). It draws
       the OTA offset at each temperature and 22 uV rms of loop-error noise
       afresh at each enable's search. The stretch row stays unmet at about
       1.45 C. Resolution comes from .noise of the closed loop with the
       sampling switch and the 5 pF in the deck, with 4kT/R noise added
       across R1 and R2 because the poly body is nearly silent in ngspice,
       and is labelled an estimate.
     - ``model`` (stretch row one_point_trim; resolution_c; each term's sigma
       at 85 C beside the budget). ngspice draws the XTI term apart from IS,
       so the transistor benches do not show the tie.
   * - DR18
     - The resistor unit of ``ptat_res`` was res_xhigh_po 8.9 um wide, a width
       that the kit does not draw (only 0.35, 0.69, 1.41, 2.85 or 5.73 um),
       and both DRC decks check only the minimum width.
     - medium
     - Each 36.65 kohm unit is two parallel strips of w 5.73 and l 207.91
       (2,383 um2), written as repeated instances, R1 three units and R2
       eight. The model's resistor unit run uses the same two strips.
     - The LVS of the drawn ``ptat_res`` against this schematic in
       ``signoff/ptat_res.toml``: Magic extracts each strip as
       res_xhigh_po_5p73, the kit's 5.73 um device, with the schematic's
       length, so a strip of another width fails the match (drawn once with
       2.85 um strips, outside CI, the match failed on width). The same
       configuration's row r_ratio holds R2/R1 of the drawn array within 0.5 %
       of 8/3 at every corner (bench ``res_ratio``). Also ``temperature`` at
       every corner (row temp_error) and ``model`` (the R2/R1 term).
   * - SR3
     - With EN low, the start-up's current-sense node ALIVE sat between two
       off devices and settled by leakage at 0.97 V at tt, where its kick
       inverter conducts (12.2 nA with EN low at tt).
     - medium
     - ALIVE is pulled to VSS with EN low, as VA and VB are. Every other node
       that sits between the rails then is a diode-connected bias node that
       carries only leakage.
     - ``sensor`` runs a second transient at full supply with EN low, from the
       disabled operating point, where a floating node has settled, and prints
       shutdown_na at every corner (project rows shutdown_current_typical, at
       most 10 nA at tt, and shutdown_current, at most 100 nA).
   * - SR4
     - The benches fed IBIAS from an ideal 200 nA source, which drove the pin
       to 99 V whenever EN was low, a condition that no MCU makes.
     - medium
     - Every bench that drives IBIAS feeds it from a 1:1 pmos mirror of kit
       devices (``bench/mcu_bias.spice``), whose output stops at VDD.
     - Every bench of ``signoff/tsense.toml`` that drives IBIAS (sensor, loop,
       offset, calib, temperature, supply_shift, model), so every row that
       they judge.
   * - SR5
     - The command benches started every operating point from fixed nodesets
       at every corner. At ff_hot and -40 C gmin stepping failed in 56 of 60
       samples and passed through resistor body voltages beyond 1e180 V, and
       a point found that way depends on the stepping's path. A false point
       with VA at -0.87 V had been seen beyond CI's 20 samples.
     - medium
     - Each bench first runs a 50 us transient from zero in run mode and
       starts every operating point from the voltages that it leaves on the
       loop's nets. A power-up or an operating point outside the rails still
       stops the bench.
     - ``temperature`` at ff_hot and -40 C over 300 samples (five seeds of 60,
       outside CI) gave no gmin stepping failure and every sample measured
       (design failure "Gmin stepping in the DC search at ff_hot, -40 C");
       every command bench of ``signoff/tsense.toml`` in CI.
   * - SR6
     - The drawn DAC's unit gate line is held only by its 30 reference
       diodes at 20 nA. Drawn beside the switch lines, with 24 fF to D5, each
       trial edge kicked it and the DAC's current recovered over
       microseconds, while OUT, open loop in the search, integrated the
       difference: the calibration transient at ff_hot held code 52 where the
       DC search held 51.
     - high
     - The gate line has a spine of its own beyond TRIMP's and a grounded
       track beside its track in every row (15 fF to D5 is left, which moves
       OUT by 8 mV at the trial that had failed).
     - ``calib`` at every corner on the extracted DAC (row
       calibration_code), which failed at ff_hot in the CI run of commit
       69adb80 and holds since.
   * - SR7
     - The start-up's kick was released at 412 nA of core current at ss_cold,
       while the core runs at 511 nA there in ngspice and at about 430 nA in
       silicon, where R1's temperature coefficient, which ngspice drops, adds
       17 % at -40 C, so the sense and sink mismatch could leave the kick on
       in run.
     - medium
     - The sense sink is lengthened to l 10, which releases the kick at 234 to
       328 nA over the corners.
     - ``startup_release`` of ``signoff/startup.toml`` (row startup_release,
       200 to 345 nA, the upper bound 80 % of the cold run current in
       silicon), and ``sensor`` at every corner.
   * - DR20
     - No row ran the loop or the real sequence on a mismatched part. Over 20
       samples at ss_cold and -40 C the loop's phase margin ran from 17.2 to
       75.6 degrees, because the OTA's input switches pass VA below threshold
       on both halves there. Over 20 whole-circuit samples at ss_cold, PG
       overshot in the start, the kick fired again, PG was still moving by up
       to 30.7 mV a cycle at the hold, and 3 parts read 0.20 to 1.16 C apart at
       their first and second enable.
     - high
     - The input switches and the run and preset switches have lvt nfet
       halves, on with 19 uS or more at every corner, and every part keeps 77
       degrees or more. The second kick came from the ringing of a loop with
       little margin, and no part of the runs below shows its mark now. A kick
       latch was tried and
       not kept (design failure "Second kick during the start"). CAL_DONE is
       unchanged at 36 cycles. The loop bench starts its operating point from
       a power-up transient, as the command benches do.
     - ``loop`` over 20 samples at every corner at -40 and 85 C (project row
       phase_margin_mismatch, at least 55 degrees: 77.2 to 84.7 degrees in the CI run of commit c208e2f, least at ss_cold, -40 C). ``sensor`` over 20
       samples at every corner (project rows function_mismatch, within 3 C:
       -1.91 to 2.17 C; reading_repeat, the second reading less the first within 0.1 C:
       -0.0003 to 0.0001 C), and with the clock 5 % slow (project row startup_slow_clock,
       at most 400 us: 380.4 us at every corner). ``sensor`` prints hold_settling_mv, PG's move
       in the cycle before the hold (at most 0.75 mV at tt and 0.16 mV at ss_cold, and 4.3 to 6.5 mV at ff_hot, where the slower loop is still closing in).
   * - DR21
     - With EN low the kick path was armed, and only the w 10 kick device,
       its gate on NB at VSS, held PG at VDD off VSS.
     - medium
     - An nfet on EN at the top of the kick path opens it with EN low, and the
       path's inner node is held at VSS. The shutdown current at ff_hot was
       not the kick path's: 36.9 of its 44.8 nA is the comparator's output
       pmos (w 0.84, l 0.15), which leaks at ff and 85 C, and the row holds
       (listed in ``signoff/pending``).
     - ``sensor``'s run with EN low at every corner (rows
       shutdown_current_typical and shutdown_current: 1.51 nA at tt, 1.29 to 44.8 nA over the corners, in the same run).
   * - DR22
     - The error budget stopped at the 5 pF, while an ADC reference good to
       1 % alone costs 3.6 C at 85 C.
     - medium
     - The datasheet gives the cost of an ADC gain or reference error and of
       an offset at -40, 27 and 85 C, and the one-point trim at 27 C that
       removes a gain error.
     - ``python3 -m tsense.convert --adc-table`` prints the datasheet's table;
       ``tests/test_convert.py`` holds its known answers (0.1 % at 85 C costs
       0.36 C, 1 mV costs 0.45 C).
   * - DR23
     - With EN high through a 1 ms supply ramp the search runs below 1.62 V
       and CAL_DONE rises with a wrong code.
     - low
     - The datasheet's power-up rule: EN rises only once VDD is within 1.62
       to 1.98 V, and the failing case with its recovery at the next enable.
     - None: the case lies outside the operating conditions, and no bench
       runs it. DR20's start covers a part whose core has not started.
   * - DR24
     - The calibration bench compares the transient's code with the DC
       search's only without mismatch, because the two runs draw different
       mismatch.
     - low
     - The whole circuit runs over mismatch.
     - DR20's rows on ``sensor``; the README compares the DC benches' spread
       with the whole circuit's.
   * - DR25
     - ``layout/core.py`` holds every leaf in 1,560 lines, and its compact
       cells assign channel tracks by a left-edge search.
     - low
     - Not done yet. Each cell's drawing becomes its own file, with its
       tracks placed by name, when the converter's leaves are drawn.
     - None yet (listed in ``signoff/pending``).
