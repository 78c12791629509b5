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

Every figure below is from `signoff run signoff/tsense.toml` on 2026-12-25, on the schematic with
estimated wire loads (no layout is extracted yet). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Rows with samples use 20 fixed-seed
mismatch samples at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Temperature error, whole circuit from power-up, typical | within 3 C | -0.0065 C | tt | met |
| Temperature error, whole circuit from power-up | within 3 C | -0.449 C | ff_hot | met |
| CAL_DONE after the start of a 10 us supply ramp | at most 400 us | 362.0 us | every corner | met |
| Temperature error after a 30 us disable (project row) | within 3 C | -0.450 C | ff_hot | met |
| Code after a 30 us disable less the first code (project row) | within 1 LSB | 0 | every corner | met |
| Supply current after calibration | at most 8 uA | 6.32 uA | tt | met |
| Supply current, stretch | at most 4 uA | 6.32 uA | tt | missed (stretch) |
| Residual OTA offset, DC search | within 0.5 mV | -0.146 mV | ff_hot sample 20 | met |
| Calibration transient code less DC code | 0 | 0 | every corner | met |
| Calibration code less DC code, offset a quarter LSB below a boundary (project row) | 0 | 0 | every corner | met |
| Temperature error at -40, 27 and 85 C, untrimmed | within 3 C | 2.25 C | ss_cold, -40 C, sample 6 | met |
| Indicated-temperature shift, 1.62 V to 1.98 V | within 1.5 C | -0.697 C | ff_hot | met |
| Loop phase margin at -40 and 85 C | at least 55 deg | 60.4 deg | ss_cold, -40 C | met |
| OTA input common-mode margin | at least 0 mV | 310 mV | ss_cold | met |
| Model against transistors | within 0.5 C | | | not built |
| Logic bench, reset test and flow | | | | not built |

The temperature rows use the conversion in `tsense/convert.json`, fitted by `tsense/fit_convert.py`
at tt without mismatch (the file names its run). `signoff/pending` lists every row and part that is
not met or not built yet, with its reason; CI prints it after the sign-off.

## Using it

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with its shared library, Verilator, and the
project's sign-off tool `signoff`, which judges every row. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python
code needs numpy, scipy, pytest and matplotlib.

```
make sim     # build the FSM for d_cosim and run the whole sensor at tt
make test    # pytest, then signoff run signoff/tsense.toml, then the pending list
```

`make convert` fits the conversion again after a change to the core, and `make` alone rebuilds the
FSM's d_cosim library and the two netlists that scripts type out (`spice/gen_ptat_core.py`,
`spice/gen_dac.py`). The other netlists in `spice/` are hand-written.

## Benches

| Bench | Kind | What it runs | Runs in CI | Time |
|---|---|---|---|---|
| sensor | deck | whole circuit with the FSM from a 10 us ramp, a reading, a 30 us disable, a second reading | 3 | 45 s |
| offset | command | six-code DC search as the FSM walks it | 60 | 36 s |
| calib | command | DC search and the FSM's transient on two known offsets | 3 | 53 s |
| temperature | command | DC search, then a 20 us acquisition onto 5 pF | 180 | 211 s |
| supply_shift | command | calibration and reading at 1.62 V and at 1.98 V | 3 | 14 s |
| loop | deck | Middlebrook's double injection at the run switch | 6 | 10 s |
| headroom | deck | OTA alone: gain at the run output level and a common-mode sweep | 1 | 4 s |

Each time is `signoff sim signoff/tsense.toml BENCH` over all of the bench's runs, alone on 8 cores,
on 2026-12-25. In `signoff run` the benches share the cores: in the CI run of a clean clone on
2026-12-25 the spec check took 301 s and the planted fault (the comparator's inputs swapped, which
must fail the offset row) 24 s.

The documents in `doc/` cover the design review (`doc/design_review.rst`), the design failures met on
the way (`doc/failures.rst`) and the datasheet (`doc/datasheet.rst`).
