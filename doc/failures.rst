Design failures
===============

Each entry gives what failed, where it was seen, the cause and the fix.

Trial half an LSB above the code
--------------------------------

The search walk held the code below the nearest one (an offset of 5.1 LSB gave
36, not 37). It was seen in the pytest cases of ``tsense/search.py`` and in the
d_cosim deck of the FSM. The walk keeps a bit when the trial does not trip, so it
holds the largest code whose trial level lies below the offset. With the trial
half an LSB above the code, that is the code below. The half cell now lowers the
trial by half an LSB: a fixed unit and a half sink from TRIMN, and the switched
half sinks from TRIMP in run and from TRIMN in a trial.

Half cell bridging the OTA loads
--------------------------------

In the offset bench at tt, sample 12 held code 22 with a residual of -1.49 mV,
although the closed loop balanced near code 16. The first half cell split one
unit between a switch to TRIMN and a switch to TRIMP. With HALF low both were
on, so the cell joined the two load nodes of the OTA through about 1 Mohm and
carried 5 nA between them, which a mismatched sample turned into 1.5 mV of
offset that the trials (HALF high) did not see. Every DAC cell now has a single
path to one node, and the half cells are two units in series.

Start-up sink without a model at ss
-----------------------------------

The offset bench stopped at ss_cold with "Pclm is not positive" from the start-up
circuit's 8 nA sink, an nfet_01v8 of w 0.42 and l 20. That bin has no valid
parameters at ss. The sink is now w 1, l 8 (see the next entries for its value).

Phase margin at ss, -40 C
-------------------------

The loop bench gave 49.3 degrees at ss_cold and -40 C against the 55 degree
limit, with a unity-gain frequency of 45.8 kHz. The mirror units, four l 20
devices in series, lag like an RC line above 50 kHz there. Their size is set by
matching, so 30 pF of lvt pmos capacitance was added on PG. The margin is now
60.4 degrees at that corner, and the unity-gain frequency is 15.6 kHz at ff_hot
and 85 C, above the 15 kHz that the release needs.

Loop not settled when PG is held
--------------------------------

The calibration bench at ff_hot picked code 13 in the transient and 12 in the
DC search for an offset a quarter LSB below the boundary. At 85 C the kick
stopped at 140 nA of core current, 15 % of the final value, and the OTA then
slewed and settled PG with a time constant of 10 us, so PG was still 17 mV off
when it was held after four cycles. The kick now stops at about 350 nA, and the
FSM closes the loop for six cycles before the search and releases it for six
(EN to CAL_DONE stays 36 cycles). PG is then within about 2 mV when it is held,
and the two codes agree.

Injected offset overwrote the corner
------------------------------------

The first calibration runs at ss_cold and ff_hot drove the code to a rail. The
bench wrote the input device's delvto, which in the kit already holds the
corner's threshold shift, so the injected offset was 10 mV. The bench now adds
the offset to the device's own delvto.

Conversion fitted at the default tolerance
------------------------------------------

The first fit of the VPTAT-to-temperature polynomial left 0.19 C of scatter,
because the fit ran at ngspice's default reltol of 1e-3 (0.7 mV on VPTAT). It
now runs at reltol=1e-4, as the benches do, and leaves 0.012 C.

Held PG charged by the preset
-----------------------------

The mirror gates (PG) crept during the search. At the last trial's sampling
edge PG had moved 19.1 mV at tt, -16.3 mV at ss_cold and 15.9 mV at ff_hot,
and VPTAT sagged from 0.666 V to 0.59 V at tt during the hold. It was seen in
the sensor bench's waveforms and in the calib bench, whose largest PG move
reached 11 to 15 mV. The FSM raises PRESET for a whole 10 us cycle at each
trial edge, and the preset switch joined OUT to PG for all of it. The trial
code unbalances the OTA, which then runs open loop and charges the held PG at
about 5 nA per LSB. The preset switch is now driven by a one-shot of about
0.2 us fired on the rising edge of PRESET. A starved inverter (one NB unit of
100 nA into 14 fF) delays the edge, and a NOR of PRESETB and the squared
delayed edge makes the pulse. The drift is now 1.4 mV at tt, -0.4 mV at
ss_cold and 1.1 mV at ff_hot, and the largest calib move is at most 1.3 mV
(``signoff sim`` of sensor and calib at each corner on the schematic). Most
of what remains is charge that OUT brings from a rail. The project rows
held_gate_drift and held_gate_move hold both within 3 mV.

Sampling gate four times too wide
---------------------------------

The sensor and temperature benches claimed a 2 kohm sampling gate, but their
transmission gate (nfet w 4, pfet w 8) measured 0.47 kohm at tt and 0.66 V in
a DC run of the gate alone. It is now nfet w 1.1 and pfet w 2.2, which
measures 1.98 kohm there. The temperature bench prints the resistance of an
identical gate held on at the settled VPTAT of every run (gate_ohm), 2.0 kohm
at tt, 27 C and 2.5 kohm at ss_cold, -40 C. The gate is the bench's, and its
time constant with 5 pF is 10 ns against the 20 us acquisition, so the
temperature bench's reading without mismatch moved by under 0.001 C at tt,
27 C and at ss_cold, -40 C.

Kit pnp cells abutted at their own pitch
----------------------------------------

The first draw of the 5x5 pnp array placed the kit's fixed cell
sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 at its 6.7 um size. The collector taps of
neighbouring cells then stood 0.26 um apart, under the 0.27 um of rule
difftap.3, and KLayout's deck reported 20 errors and Magic's full rules 640.
The script now fills the gaps between neighbouring collector taps with tap, so
the array has one collector grid, and both decks report none.

Input pair too far from a substrate tap
---------------------------------------

The first draw of the OTA failed Magic's latch-up rule LU.2, because the input
pair's fingers were more than 15 um from a substrate tap. A p-tap ring now
surrounds the nmos devices and keeps each one within reach.

OTA gain short of 60 dB when hot at low supply
----------------------------------------------

The crossings run (``make crossings``, see ``doc/crossings.rst``) gave the
OTA's gain at its run output level as 56.2 dB at ss, 1.62 V, 85 C with low
passives and 59.4 dB at ff, 1.62 V, 85 C, and the headroom bench at the loop's
levels gave 58.4 dB at ss_cold's process and supply at 85 C. The design asks
for 60 dB at every corner. At ss, 85 C the output sink (nfet w 0.5, l 16) runs
at 0.54 V of saturation voltage with 0.74 V across it, so its output
conductance (17 nS) is three times that of the three pmos copies, and the
copies themselves have only 0.88 V below VDD. Three attempts were made on the
schematic with the headroom bench at each point's own levels (VA and PG from
the loop bench), at ss_cold at -40 and 85 C, tt, and the three hot crossings:

1. Wider sink and diode: w 1 l 16, w 2 l 16, w 1 l 10 and w 0.42 l 16. Every
   wider device lowered the gain at every corner (59.2 dB at tt for w 1 l 16,
   against 63.0), because the narrow bin has the lowest output conductance; w
   0.42 gave 53.2 dB at ss with low passives.
2. Longer pmos loads and copies (l 14 and l 18) and an lvt sink. The longer
   pmos gained up to 0.7 dB cold but lost up to 3.1 dB hot, where their larger
   overdrive eats the 0.88 V, and the lvt sink lost 3 to 7 dB everywhere.
3. Shorter sinks of the narrow bin, w 0.5 with l 8, 10 and 12. The best, l 10,
   gave 58.5 dB at ss with low passives and 59.2 dB at ss_cold's process at
   85 C, still short, while tt fell to 62.1 dB.

A simple current-mirror OTA with this headroom reaches about 58 to 59 dB hot
at 1.62 V, and a cascode does not fit under 0.74 V. The sizes are unchanged,
and the shortfall stands in ``signoff/pending`` (ota_gain_hot). The
specification's rows do not see it, because the residual offset and the
temperature error are measured through the closed loop, and they are met at
those crossings.

Calibration targets keyed by corner name
----------------------------------------

The first crossings run stopped the calib bench at every crossing with "no
target code for corner", because its target codes were keyed by the names of
the sign-off corners. They are now keyed by process (tt, ss, ff), and the calib
bench ran at every crossing (``doc/crossings.rst``).

Mismatch seed lost behind the header
------------------------------------

A unit deck of the model bench that includes the signoff header first keeps
the header's seed 1, because in ngspice the first ``.option seed`` of a deck
wins, so every deck would draw the same mismatch. The unit decks now give their
own seed ahead of the header, and the bench fails if a term's draws do not
vary.

Twenty OTA copies in one circuit
--------------------------------

The model bench first placed its twenty OTA copies, each servoed so that OUT
sits at PG, in one circuit. Every operating point then needed about 50 s of
gmin stepping. Each copy now runs in a circuit of its own with its own seed,
and the whole model bench takes about two minutes a corner.

Gmin stepping in the DC search at ff_hot, -40 C
-----------------------------------------------

The command benches (temperature, offset, calib, supply_shift, model) started
every operating point from fixed nodesets (PG at VDD - 0.85 V, VA and VB at
0.67 V, VPTAT at 0.66 V) at every corner. From there Newton failed at nearly
every point, and ngspice fell back to gmin stepping. At ff_hot and -40 C,
dynamic gmin stepping failed 187 times in 56 of 60 samples, and true gmin
stepping then finished (``signoff sim signoff/tsense.toml temperature --corner
ff_hot --at temp=-40 --samples 60 -j 3``, extracted core). The same run with
``--seed 2``, ``--seed 3``, ``--seed 4`` and ``--schematic`` brought the count
to 913 failures in 286 of 300 samples. In 15 of them the stepping passed
through a singular matrix at a node inside a res_xhigh_po unit, or through a
resistor body voltage beyond 1e180 V, which the behavioural resistor reports as
"out of range for ^". Where such a path ends depends on the path as well as
on the circuit. A false operating point with VA at -0.87 V had been reported
beyond the 20 samples of CI, but none of these 300 samples gave one, and every
one was measured. Stepping does end on false points that lie within the rails:
a hand run of the temperature bench's deck at ss_cold, -40 C, sample 1, code
32, with reltol 3e-6 and itl1 5000, ended at VPTAT 0.35 V with V(VB) - V(VA)
at -420 mV, inside the rails. The benches now also stop on an operating point
in run mode whose V(VB) - V(VA) exceeds 50 mV, which a closed loop never shows
at any code.

The benches now run a 50 us transient from zero (``uic``) in run mode at code
32 before the search, reload the deck with nodesets at the voltages that it
leaves on PG, VPTAT, VA, VB, VE2, NB, OUT, INP, INN, TRIMP and TRIMN, and keep
the mismatch draw. The nodesets hold only in ngspice's first iterations. The
five runs above then gave no gmin stepping failure, every sample was measured,
and a temperature run took 7.9 s on average against 13.0 s before (wall time
of the 60-sample run at ff_hot times three cores). A power-up that ends
outside the rails, and any operating point outside them on these nets, still
stops the bench.

Because ngspice accepts a point once a Newton step is within reltol (1e-4, or
about 50 uV on VPTAT), the new start lands on a slightly different point than
gmin stepping did. error_c agreed within 0.001 C in 263 of the 300 samples,
and by 0.0029 C at worst (seed 4, sample 40023). At tt and 85 C, sample 3
(``--corner tt --samples 3``), the temperature bench read -0.325591 C before
and -0.323979 C after, and a run of that operating point at reltol 3e-6 lands
within 0.1 uV of the old VPTAT and 6 uV from the new. With the benches set to
reltol 1e-5, the new start agreed within 0.0004 C on all 60 samples of the
first run above, but found no operating point in four of five samples at
ss_cold and -40 C (``--corner ss_cold --at temp=-40 --samples 5``), so the
benches keep the header's reltol. Nodesets on the core nets with INP and INN
alone, leaving out OUT and the OTA loads, agreed within 0.001 C in the same
runs but gave 72 gmin stepping failures in the 60 samples at ff_hot.
