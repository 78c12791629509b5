# cairn-thermo

cairn-thermo is a microwatt PTAT temperature sensor for a SKY130 microcontroller. A 1:24 pnp pair
develops VT ln 24, a current-mirror OTA forces it across R1, and a matched lvt pmos mirror copies the
PTAT current three times into R2, so VPTAT = 8 VT ln 24 (0.52 V at -40 C, 0.66 V at 27 C, 0.79 V at
85 C). At every enable the loop settles closed, the mirror gates (PG) are held on their own
capacitance, the OTA inputs are shorted, and a successive-approximation FSM searches a 6-bit current
DAC in the OTA's loads until a comparator between the OTA output and PG flips. The loop is then
closed with the offset nulled and CAL_DONE rises. No part-specific trim is stored.

```
 IBIAS ─> bias ─ NB ─> tail, DAC, comparator, start-up
 EN, CLK ─> sar_fsm (d_cosim) ─ code, HALF, CAL, PRESET, CMPEN ─> sky130_fd_sc_hd buffers
                                                │
            ┌───────────── PG (mirror gates, held in calibration) ──────────────┐
            │  dac ─> ota ─ OUT ─ calsw (run and preset switches) ─┤ startup   │
            │          ^ INP: VB in run, VA in calibration           ├─ mirror A ─ VA ─ Q1 (1)
            │          ^ INN: VA                                     ├─ mirror B ─ VB ─ R1 ─ Q2 (24)
            └ comparator(OUT, PG) ─ COMP ─> sar_fsm                  └─ mirror K (3) ─ VPTAT ─ R2
```

## Results

Every figure below is from the clean-clone CI run (`bash .ci/run`, which calls `make test`) of
commit c208e2f on 2026-12-26, in which `signoff run` gave SIGNOFF PASS on all nine configurations
(`signoff/tsense.toml` and one for each drawn leaf). Corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Rows with samples use 20
fixed-seed mismatch samples at each corner. In that run every analog bench simulated all eight
analog leaves (`ptat_core`, `ptat_res`, `ota`, `dac`, `comparator`, `startup`, `bias`, `calsw`)
from their extraction, capacitance only, which the source column calls "extracted leaves". The
estimated wire loads sit on the nets between the leaves and stay until the top level is drawn, and
the FSM's interface buffers are the kit's standard cells from their SPICE netlist, which is why
`signoff` reports the whole-circuit rows as met "on the schematic". Every bench
feeds IBIAS from a 1:1 pmos mirror of kit devices (`bench/mcu_bias.spice`), as an MCU does, so the
pin stops at VDD while EN is low.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Temperature error, whole circuit from power-up, typical | within 3 C | -0.023 C | tt | extracted leaves | met |
| Temperature error, whole circuit from power-up | within 3 C | 0.246 C | ss_cold | extracted leaves | met |
| Temperature error, whole circuit from power-up, 20 samples (project row) | within 3 C | 2.17 C | ss_cold sample 5 | extracted leaves | met |
| Second reading less the first, whole circuit, 20 samples (project row) | within 0.1 C | -0.0003 C | ff_hot sample 19 | extracted leaves | met |
| CAL_DONE after the start of a 10 us supply ramp | at most 400 us | 362.0 us | every corner | extracted leaves | met |
| CAL_DONE with the clock 5 % slow, 95 kHz (project row) | at most 400 us | 380.4 us | every corner | extracted leaves | met |
| Temperature error after a 30 us disable (project row) | within 3 C | 0.246 C | ss_cold | extracted leaves | met |
| Code after a 30 us disable less the first code (project row) | within 1 LSB | 0 | every corner | extracted leaves | met |
| PG drift over the search (project row) | within 3 mV | -2.06 mV | ff_hot | extracted leaves | met |
| Largest PG move in the calibration transient (project row) | at most 3 mV | 1.81 mV | ff_hot | extracted leaves | met |
| Supply current after calibration | at most 8 uA | 6.48 uA | tt | extracted leaves | met |
| Supply current, stretch | at most 4 uA | 6.48 uA | tt | extracted leaves | missed (stretch) |
| Supply current with EN low, typical (project row) | at most 10 nA | 1.51 nA | tt | extracted leaves | met |
| Supply current with EN low (project row) | at most 100 nA | 44.8 nA | ff_hot | extracted leaves | met |
| Residual OTA offset, DC search | within 0.5 mV | -0.155 mV | ff_hot sample 8 | extracted leaves | met |
| Calibration transient code less DC code | 0 | 0 | every corner | extracted leaves | met |
| Calibration code less DC code, offset a quarter LSB below a boundary (project row) | 0 | 0 | every corner | extracted leaves | met |
| Temperature error at -40, 27 and 85 C, untrimmed | within 3 C | -1.82 C | ff_hot, -40 C, sample 12 | extracted leaves | met |
| Indicated-temperature shift, 1.62 V to 1.98 V | within 1.5 C | 0.190 C | ff_hot | extracted leaves | met |
| Loop phase margin at -40 and 85 C | at least 55 deg | 78.6 deg | ss_cold, -40 C | extracted leaves | met |
| Loop phase margin at -40 and 85 C, 20 samples (project row) | at least 55 deg | 77.2 deg | ss_cold, -40 C, sample 11 | extracted leaves | met |
| OTA input common-mode margin | at least 0 mV | 430 mV | ss_cold | extracted ota | met |
| Model less transistors, temperature error at typical | within 0.5 C | 0.025 C | tt | model and extracted leaves | met |
| Temperature error after a one-point trim at 27 C, three sigma | at most 1 C | 1.47 C | tt | model | missed (stretch) |
| Failures in the logic bench | 0 | 0 | RTL | RTL in Verilator | met |
| Unknown outputs after reset | 0 | 0 | RTL | RTL in Icarus | met |
| Setup slack, slow and fast, 5 % derate | at least 0 ns | 4.31 ns | slow | routed FSM | met |
| Hold slack, slow and fast, 5 % derate | at least 0 ns | 0.160 ns | fast | routed FSM | met |
| Routing, DRC and antenna violations | 0 | 0 | | routed FSM | met |
| K to A ratio of the drawn mirror bank (`signoff/ptat_core.toml`) | 2.97 to 3.03 | 3.0024 | ss_cold | extracted ptat_core | met |
| R2/R1 of the drawn array less 8/3 (`signoff/ptat_res.toml`) | within 0.5 % | 0.018 % | ff_hot | extracted ptat_res | met |
| OTA gain at the run output level (`signoff/ota.toml`) | at least 60 dB | 77.8 dB | ff_hot | extracted ota | met |
| DAC's largest step error, no mismatch (`signoff/dac.toml`) | at most 0.5 LSB | 1.6e-7 LSB | ff_hot | extracted dac | met |
| DAC's largest step error, 20 samples at tt (`signoff/dac.toml`) | at most 1 LSB | 0.71 LSB | tt sample 10 | extracted dac | met |
| Comparator delay at 10 mV overdrive (`signoff/comparator.toml`) | at most 2 us | 1.72 us | ff_hot | extracted comparator | met |
| Core current at which the start-up's kick releases (`signoff/startup.toml`) | 200 to 345 nA | 327.9 nA | ss_cold | extracted startup | met |
| NB copy over IBIAS, drain at NB (`signoff/bias.toml`) | 0.495 to 0.505 | 0.49998 | ff_hot | extracted bias | met |
| PG step from one preset pulse, OUT at PG (`signoff/calsw.toml`) | within 0.5 mV | 0.008 mV | ss_cold | extracted calsw | met |

The DAC's step error without mismatch is at most 1.6e-7 LSB, because every unit has its own switch
pair, so the row checks the drawn array's wiring: with one D5 unit left open, by hand outside CI,
it read 1.0 LSB. The comparator's delay at ff_hot is 1.03 us on the schematic and 1.72 us drawn,
because of the wiring on its slow node X (4.9 fF). The start-up releases its kick at 275 nA at tt
and 234 nA at ff_hot. The bias row takes the copy with its drain at NB, as the diode's own drain
is; a copy at the OTA tail's drain level, 0.22 V at tt, carries 0.478 to 0.486 of IBIAS over the
corners, and every whole-circuit row simulates that.

The supply current with EN low is taken from a second transient of the sensor bench, at full
supply with EN held low, which starts from the disabled operating point, so a node that floats with
EN low has settled by leakage there. The same bench prints the energy of one reading, from EN to
the end of the acquisition: 4.56 nJ at tt (3.33 nJ at ss_cold, 6.15 nJ at ff_hot).

The loop's phase margin at ss_cold and -40 C reads the same from its Bode plot
(`doc/loop_ss_cold.png`, drawn by `doc/plot_loop.py` from that run's loop bench): the gain crosses
0 dB at 32.8 kHz with 78.6 degrees of margin. At ff_hot and 85 C the unity-gain frequency is
14.9 kHz (14.0 to 16.6 kHz over the 20 samples), just under the 15 kHz that the release is
designed for, and the release still settles there (`signoff/pending` lists it as
loop_ugf_crossing). The loop bench is a command bench: like the DC benches, it starts its
operating point from the voltages that a 50 us power-up transient leaves on the loop's nets, so
no sample's point depends on gmin stepping, and it then injects at the run switch.

The temperature rows use the conversion in `tsense/convert.json`, fitted by `bench/fit_convert.py`
at tt without mismatch on the schematic (the file names its run). It was fitted again after the
OTA's output was cascoded and the resistor units were made legal, because the typical VPTAT rose
by 0.6 to 0.8 mV over the range (the calibration's held code at tt moved from 32 to 30).
`signoff/pending` lists every figure that is still short of its aim, with its reason; CI prints it
after the sign-off.

### Mismatch spread, extraction and model

The stretch row temp_error_sigma prints the sigma of the untrimmed temperature error over the 20
samples. The extracted column is from the CI run above, and the model column is the model bench's
sigma over its own 200 samples at the same corner in that run (`sigma_untrimmed_*_c`). The two
sides cannot share mismatch draws, so they agree only in spread. The schematic was last run over
the same samples before the OTA's output stage and the resistor units changed, and that run was
not repeated.

| Corner | Temperature | Extracted leaves, 20 samples | Model, 200 samples |
|---|---|---|---|
| tt | -40 C | 0.69 C | 0.63 C |
| tt | 27 C | 0.62 C | 0.68 C |
| tt | 85 C | 0.70 C | 0.76 C |
| ss_cold | -40 C | 0.71 C | 0.71 C |
| ss_cold | 27 C | 0.78 C | 0.70 C |
| ss_cold | 85 C | 0.89 C | 0.74 C |
| ff_hot | -40 C | 0.63 C | 0.59 C |
| ff_hot | 27 C | 0.60 C | 0.60 C |
| ff_hot | 85 C | 0.74 C | 0.70 C |

The worst single sample on the extraction is -1.82 C, at ff_hot, -40 C, sample 12. The extracted
netlists are flat and renumbered, so they draw different mismatch from the schematic under the
same seed: a sample's number names a draw of that run, not a part. The worst sample moved from
ss_cold, 85 C, sample 16 (-1.62 C) when the input switches of `calsw` became lvt devices, which
changed every later draw.

### Whole circuit over mismatch

The sensor bench runs the whole circuit from the supply ramp through two readings over 20 samples
at each corner (rows function_mismatch and reading_repeat), and the loop bench takes its phase
margin over 20 samples at each corner at -40 and 85 C (row phase_margin_mismatch). In every part
the second reading equals the first within 0.0003 C, and PG moves by at most 0.75 mV in the cycle
before the hold at tt and 0.16 mV at ss_cold (figure hold_settling_mv; a part whose kick fired
twice moved it by up to 30.7 mV before the input switches were mended). At ff_hot the loop,
at 14.9 kHz, is still closing in on its point when the hold starts, by 4.3 to 6.5 mV a cycle; the
search then nulls the offset about the held value, and the second reading still equals the first.

A run can't share its mismatch draws with another bench's, so the benches that start from a DC
point agree with the whole circuit in spread, not sample by sample. From the CI run above:

| Corner | Whole circuit, error at its own temperature, 20 samples | temperature bench, same temperature, 20 samples | Codes, whole circuit | Codes, offset bench |
|---|---|---|---|---|
| tt, 27 C | -1.91 to 1.34 C, mean -0.18, sigma 0.81 C | -1.25 to 0.88 C, mean -0.44, sigma 0.62 C | 19 to 38, sigma 5.8 | 21 to 37, sigma 4.9 |
| ss_cold, -40 C | -1.14 to 2.17 C, mean 0.23, sigma 0.81 C | -1.16 to 1.36 C, mean 0.18, sigma 0.71 C | 15 to 41, sigma 7.7 | 17 to 39, sigma 6.4 |
| ff_hot, 85 C | -1.61 to 1.23 C, mean -0.23, sigma 0.77 C | -1.28 to 1.05 C, mean -0.29, sigma 0.74 C | 21 to 36, sigma 4.4 | 22 to 36, sigma 3.9 |

The sigmas agree within 0.19 C and the means within 0.26 C, which is what 20 draws resolve (the
sigma of a 20-sample sigma is about 16 %), and the code spreads agree within 1.3 codes. Without
mismatch, where both see the same part, the whole circuit reads -0.023, 0.246 and -0.233 C at tt,
ss_cold and ff_hot, and the calibration bench's transient holds the DC search's code at every
corner (row calibration_code). The loop bench's phase margin from its DC point agrees with what
the whole circuit shows: no part rings after the release or reads differently at its second
enable. `doc/mismatch.png` (drawn by `doc/plot_mismatch.py` from the same run) shows every
sample's phase margin and both readings.

## Model

`model/` holds the error and noise model, and `bench/model.py` is its bench (command bench
`model`). The model computes

VPTAT = K (1 + eps_K) (R2/R1) (1 + eps_R) [ n VT ln(24 (1 + eps_IS) (1 + eps_beta) (1 + eps_AB)) + V_res ]

and reads it through the 2 kohm gate onto 5 pF for 20 us. The design's 24, K = 3 and 3 and 8
resistor units are its own constants, so a netlist that departs from the design shows as
disagreement. The bench takes the rest from short runs at the same corner through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: a pnp unit's VBE against emitter current at -40, 27,
30 and 85 C, one four-device mirror unit, one resistor unit (two 5.73 um strips), and the OTA with its DAC and bias
(offset at code 100000, LSB and the half cell's step). Forty mismatch draws of each unit and twenty
of the OTA give the spreads. The model replays the FSM's six trials on its own offset and LSB, with
a fresh search at each enable, and keeps the kit's tie of the pnp's XTI to its saturation-current
draw (SKY130 combined models, BJT model card of sky130_fd_pr__pnp_05v5_W3p40L3p40: xti =
5.0 (1 + mm_is) about 30 C). The resistor's temperature coefficient, which ngspice drops, comes
from the same kit's resistor models, section "2K Ohm/sq Poly Resistors" (tc1 = -2,470 ppm/K at
2 kohm/sq, tc2 = 2.7 ppm/K^2).

In the CI run above the model bench gave, at tt:

| Term, 1 sigma at 85 C | Budget | Model |
|---|---|---|
| Q1:Q2 saturation current | 0.45 C | 0.37 C |
| Q1:Q2 beta | 0.17 C | 0.10 C |
| Mirror A:B | 0.20 C | 0.16 C |
| Mirror K | 0.30 C | 0.40 C |
| R2/R1 | 0.30 C | 0.21 C |
| Residual offset | 0.32 C | 0.31 C |
| Total | 0.75 C | 0.76 C |

The K term is over its budget because a mirror unit's current spreads by 0.12 % at 27 C in the
unit draws, against the 0.084 % of the plan, and the total of the 200 samples is 0.76 C against
the plan's 0.75 C (0.74 C at ss_cold, 0.70 C at ff_hot, all at 85 C). A resistor unit spreads by
0.083 % in that run's 40 draws, where the two-strip unit's area predicts 0.093 %; the CI run of
commit 38edfcd drew 0.112 %, and 40 draws resolve a spread only to about 11 %. The model agrees
with the whole circuit within 0.025 C at tt (0.087 C at ss_cold and 0.011 C at ff_hot). A one-point trim leaves 1.44 to 1.47 C at three sigma, so the stretch row
stays unmet. The resolution, from .noise of the closed loop with the sampling gate and the 5 pF
in the deck over 1 Hz to 100 MHz, is 0.11 C rms; it is an estimate, because ngspice has no periodic noise analysis.
The log of that run shows that a res_xhigh_po unit makes only 2.7 % of its thermal noise in
ngspice, so the noise deck adds 4kT/R current noise across R1 and R2.

Note that ngspice draws the pnp's XTI apart from its saturation current in the unit runs, so the
transistor benches do not show the kit's tie, while the model keeps it. The planted fault
`tests/faults/model_q2_unit_open.patch` leaves one Q2 unit off VE2 in layout and schematic alike;
in that CI run the transistors then read 3.1 to 4.9 C low, agreement_c is 4.83 C, and
model_agreement fails.

## Logic and flow

`rtl/sar_fsm.sv` is checked by the command bench `logic` (`bench/logic.py`). The Verilator
testbench `logic/tb_sar_fsm.sv` runs the FSM against a behavioural comparator and DAC over 896
offsets (a sweep of the whole range in both signs, both sides of each of the 65 code boundaries,
and the far ends) and 44 early drops of EN, and checks the code found against `bench/search.py`,
the 36 cycles from EN to CAL_DONE, every output in each phase and the asynchronous clear. The Icarus
test `logic/reset_test.sv` counts unknown outputs from time zero, with EN low, and after EN falls in
every phase. The planted fault `tests/faults/logic_release_five_edges.patch` cuts the release to
five cycles, and the bench reports 1,802 failures.

The command bench `flow` (`bench/flow.py`) runs the stock OpenROAD flow on sky130hd with
`flow/config.mk` and `flow/constraint.sdc` (100 kHz, CORNERS = slow fast with the -40 C Liberty
files, which are the worst at both ends, and a 5 % derate), and times the routed block with its
parasitics by `flow/measure.tcl`. The block has 120 logic cells in a 60 x 60 um die
(`doc/sar_fsm_routed.png`, drawn by `flow/plot.py`).

## Using it

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with its shared library, Verilator, Icarus
Verilog, Magic, netgen, KLayout's Python module, Yosys and OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, and the project's sign-off tool `signoff`, which judges every row. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list. The Python code needs numpy, scipy, pytest and matplotlib.

```
make sim      # build the FSM for d_cosim and the drawn leaves, then run the whole sensor at tt
make layout   # draw the eight analog leaves into build/layout
make test     # pytest, then signoff run on signoff/tsense.toml and the eight leaves'
              # configurations, then the pending list
```

`make` alone rebuilds the FSM's d_cosim library, the drawn leaves and the two netlists that scripts
type out (`spice/gen_ptat_core.py`, `spice/gen_dac.py`). The other netlists in `spice/` are
hand-written. `make convert` fits the conversion again after a change to the core, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges,
outside CI (results in `doc/crossings.rst`).

`python3 -m tsense.convert VPTAT` converts one reading, and `python3 -m tsense.convert
--adc-table` prints what an ADC's gain, reference and offset errors cost in degrees, the table of
the datasheet's section on reading VPTAT with the MCU's ADC. `python3 doc/bench_times.py` prints
each bench's runs, wall time and CPU time from the last `signoff run`'s folders.

## Layout

`layout/core.py` is one klayout.db script that places the kit's devices and draws the metal between
them for all eight analog leaves. Magic's own device generator (`layout/devices.tcl`) makes the
MOSFET, resistor and capacitor units, and the pnp is the kit's fixed cell. The GDS goes to
`build/layout` and is never committed. `python3 layout/core.py CELL` draws one cell.

| Cell | Contents | Size | Wiring capacitance |
|---|---|---|---|
| `ptat_core` | 5x5 pnp array with Q1 in the centre, in a ring of 24 dummy pnp units on VSS (7x7 in all); mirror bank in four rows (D A K B K K D, then mirrored), one series device of every unit in each row; PG capacitor on top | 164.5 x 221.4 um | 3.25 pF, 2.3 pF of it the wells to the substrate |
| `ptat_res` | 22 upright 5.73 um strips in one row, each unit's two strips side by side, units in the order B B A B B A B B A B B (A of R1, B of R2) with a dummy strip on VSS at each end, so R1 and R2 share one centroid; one ring of substrate taps | 150.6 x 214.1 um | 0.09 pF |
| `ota` | input pair as A B B A A B B A fingers with a dummy at each end, tail row below; output mirror upright as M S S M beside the pair with the nmos cascode and its bias above it, all in one substrate ring; lvt loads and their 1:3 copies interdigitated, pmos cascodes below them and their bias beside them | 75.0 x 30.0 um | 0.26 pF |
| `dac` | 100 unit places in a 5x20 array of upright units, point-symmetric, so every bit's units have their centroid at the centre (D0 and the fixed unit mirror each other); the half cell and the fixed half as a cross-coupled quad in the middle; the 30 reference units spread through the array; a ring of 56 dummy units; each unit with its own switch pair, the TRIMP switch at its drain end and the TRIMN switch at its source end, so TRIMP and TRIMN run in separate third-metal gaps and never side by side; the units' gate line on a spine of its own beyond TRIMP's and shielded by a grounded track in every row; inverters and the bias copy in a band above | 89.8 x 109.5 um | 0.96 pF, 37 fF of it on each of TRIMP and TRIMN |
| `comparator` | lvt pair side by side between two dummies over its nmos mirror load, tail and its reference beside it, the slow node X on a short spine to the first inverter | 38.1 x 15.0 um | 0.08 pF |
| `startup` | pmos row (enable logic, PG pull-up, kick inverter, current sense) over an nmos row (pull-downs, sense sink, kick path from its EN switch down to the 10 um kick device turned along the row) | 50.3 x 17.0 um | 0.12 pF |
| `bias` | reference diode as dummy, MD1, MD2, dummy in one row with the input switch and the NB pull-down, the enable inverter's pmos in its own well | 29.6 x 9.9 um | 0.02 pF |
| `calsw` | pmos row over nmos row, no two devices in one column, every net on a second-metal track in the channel between the rows; the preset delay's MIM capacitor at the end | 61.9 x 8.9 um | 0.07 pF |

The sizes come from `make layout` and the wiring capacitance is the sum of the capacitors in
`signoff extract signoff/CELL.toml CELL`, both at commit 38fd1ae, and for `startup` and `calsw`
at commit c208e2f. The estimated wire loads in
`spice/tsense_analog.spice` sit on nets between the leaves, which no leaf contains, so they stay
until the top level is drawn. Each leaf has its own configuration of kind analog,
`signoff/CELL.toml`, which requires zero DRC errors in Magic's full rules and the kit's KLayout
deck and an LVS match by netgen, and holds one row on the cell alone (two for the DAC, with and
without mismatch). `signoff/ptat_core.toml` also plants a layout fault (one Q2 unit's emitter
strap cut short), which LVS catches. The picture `doc/leaves_layout.png` shows the eight leaves at
one scale, drawn by `layout/plot_leaves.py` (`python3 layout/plot_leaves.py doc/leaves_layout.png`
after `make layout`).

Magic extracts each resistor strip as res_xhigh_po_5p73, the kit's 5.73 um device, with the
schematic's length, and the kit's combined models run it as res_xhigh_po at that width, so the
drawn strip simulates at the schematic's value. A strip of any other width fails LVS. In the DAC
each unit has its own node between its current source and its switch pair, because a node shared
by all the units of a bit, drawn, put 160 to 200 fF on whichever trim node its switches chose
(design failure "Trim DAC's bit nodes on the OTA loads"). The units' gate line is held only by
the 30 reference diodes, so a switch line's edge coupled onto it disturbs the DAC's current for
microseconds while OUT integrates it; drawn beside the switch lines, it made one calibration
transient at ff_hot hold the wrong code (design failure "Switch lines kicking the DAC's gate
line").

## Benches

| Bench | Kind | What it runs | Runs in CI | Wall time | CPU time |
|---|---|---|---|---|---|
| sensor | deck | whole circuit with the FSM from a 10 us ramp, a reading, a 30 us disable, a second reading; then 40 us at full supply with EN low | 66 | 1665 s | 2943 s |
| offset | command | six-code DC search as the FSM walks it | 60 | 131 s | 380 s |
| calib | command | DC search and the FSM's transient on two known offsets | 3 | 71 s | 200 s |
| temperature | command | DC search, then a 20 us acquisition onto 5 pF | 180 | 534 s | 1910 s |
| supply_shift | command | calibration and reading at 1.62 V and at 1.98 V | 3 | 22 s | 60 s |
| loop | command | Middlebrook's double injection at the run switch, from the power-up's operating point | 126 | 287 s | 529 s |
| headroom | deck | OTA alone at the loop's run levels: gain and a common-mode sweep | 1 | 5 s | 5 s |
| model | command | unit runs, mismatch draws, noise and whole-circuit search, then the model | 3 | 176 s | 492 s |
| logic | command | Verilator bench and Icarus reset test of the FSM | 1 | 6 s | 6 s |
| flow | command | stock OpenROAD flow of the FSM, then its timing | 1 | 53 s | 53 s |
| mirror_ratio | deck | drawn ptat_core alone: K to A and B to A current ratios | 3 | under 1 s | 1 s |
| res_ratio | deck | drawn ptat_res alone: R1 at 0.75 uA, R2 at 2.25 uA | 3 | under 1 s | under 1 s |
| headroom (ota) | deck | drawn ota alone, as headroom, at each corner's run levels | 3 | 5 s | 13 s |
| dac_steps | deck | drawn dac alone: the 64 codes and the half cell, trim outputs at the loop's levels | 23 | 8 s | 65 s |
| comparator_delay | deck | drawn comparator alone: 10 mV steps past REF at PG's run level, both ways | 3 | 1 s | 3 s |
| startup_release | deck | drawn startup alone with one core mirror unit: PG swept down from VDD | 3 | 1 s | 2 s |
| bias_mirror | deck | drawn bias alone: one NB unit copy against IBIAS from the MCU's mirror | 3 | under 1 s | under 1 s |
| preset_step | deck | drawn calsw alone: one preset pulse with OUT at PG, then with OUT from VSS | 3 | 1 s | 3 s |

Every analog bench above runs on the extracted leaves. The figures of dac_steps,
comparator_delay and startup_release come from `bench/cell_figures.py`, which reads the tables
that the decks write and has its own tests. The command benches and the loop bench start every
operating point from the voltages that a 50 us transient from power-up leaves on the loop's nets,
because from fixed nodesets ngspice's gmin stepping failed in nearly every sample at ff_hot and
-40 C (design failure "Gmin stepping in the DC search at ff_hot, -40 C").

The times are from the clean-clone CI run of commit 7dbd654 on 2026-12-26 (8 cores), which gave
the same figures as that of c208e2f, printed by `python3 doc/bench_times.py` in its build folder.
A bench's wall time runs from the first file that it wrote to the last, and the benches share the
cores, so the wall times overlap. Its CPU time is the sum of its runs' spans, each run being one
single-threaded simulator process. The sign-off runs on half the cores (`JOBS` in the Makefile),
because a sensor run took 133 s with eight runs sharing the machine in the run of c208e2f,
against 35 s alone and 39 s four at a time. In the run of 7dbd654 the sign-off of
`signoff/tsense.toml` took 1670 s for its rows and 377 s for its three planted faults. The
whole `.ci/run` took 35 minutes 19 seconds and 123 minutes of CPU (user and system time), against the
project's aim of 30 minutes and 180 minutes of CPU (the CPU time is within it and the wall time is not, listed in `signoff/pending`). The sensor bench's 60 runs over
mismatch start last and set the wall time.

The documents in `doc/` cover the design review (`doc/design_review.rst`), the design failures met on
the way (`doc/failures.rst`), the crossings (`doc/crossings.rst`) and the datasheet
(`doc/datasheet.rst`).
