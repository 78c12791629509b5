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
at 1.62 V. The output source and sink are now cascoded, which fits because the
sink's own drain sits only 0.32 to 0.45 V above VSS (see the next entry). The
headroom bench of ``signoff/ota.toml`` on the extraction gives 84.9 dB at tt,
86.9 dB at ss_cold and 77.8 dB at ff_hot, and every crossing gives 73.0 dB or
more (``doc/crossings.rst``).

Cascoded OTA output stage
-------------------------

The output copies feed OUT and MIRN through lvt pmos cascodes, and the sink
through an nmos cascode. One NB unit and two long lvt diodes set the pmos
cascode gate VCP, and a copy of that branch feeds the nmos cascode gate VCN
through an lvt diode and a replica of the cascode. The designs below were tried
first. Figures marked "deck" come from the headroom bench's deck run in ngspice
with each point's header and extra prints of node voltages, and the shutdown
figures from a DC operating point of ``tsense_analog`` with EN low.

1. Both sides of the nmos mirror cascoded, the diode's cascode gate on VCN.
   The mirror matched (systematic offset -0.01 to 0.19 mV, deck), but with NB
   low the cascodes are off and MIRN floats between them and the pmos copies:
   1.69 V at tt and 0.35 V at ff_hot, 85 C in the shutdown operating point.
2. A self-biased sink, two nmos diodes stacked on the MIRN side with the
   cascode gate on MIRN, so that every gate node rests on a diode. MIRN then
   sits two VGS up, 1.40 V at ss_cold, which leaves the pmos cascode on that
   side no room at 1.62 V (offset -2.8 mV, deck).
3. A plain MIRN diode with VCN from two or three long nmos diodes. The sink's
   drain sat at 0.15 to 0.27 V, on its saturation edge, and the offset was -1.0
   to -3.0 mV against -0.05 to -0.51 mV before (deck). An lvt diode in the VCN
   branch now puts the drain 0.3 V below MIRN, and the offset is -0.34 to
   -0.59 mV.
4. Cascodes of w 4, l 2 on bias diodes of l 17. The gain held, but the copies
   sat at 0.34 to 0.46 V against the loads' 0.62 to 0.78 V, so the OTA lost
   3 % of its transconductance, and the loop's unity-gain frequency fell to
   14.9 kHz at ff_hot_low_supply (``signoff sim bench/crossings.toml loop
   --corner ff_hot_low_supply --samples 0 --at temp=85 --schematic``). Shorter and
   wider pmos cascodes (w 8, l 1) on l 17 diodes brought the copies to 0.40 to
   0.52 V.
5. That stage moved the held PG by -2.45 mV over the search at tt, -2.47 mV at
   ss_cold and -2.36 mV at ff_hot (``signoff sim signoff/tsense.toml sensor
   --corner tt,ss_cold,ff_hot --schematic``), against a 3 mV limit, and the
   code moved by up to 3 LSB. With about 85 dB of gain OUT reaches 0.15 V between
   trials, and at each preset the cascodes' larger capacitance takes its
   charge from PG. The cascodes are now w 4, l 1 (pmos) and w 1, l 1 (nmos),
   and the same run gives -1.34, -1.04 and -1.49 mV.

The cascoded OTA loses 1 to 2 % of its transconductance to the copies' lower
drain voltage, so the unity-gain frequency at ff_hot_low_supply is 14.95 kHz on
the extraction against 15.2 kHz before (``doc/crossings.rst``).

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

Start-up sense node floating with EN low
----------------------------------------

With EN low, the start-up's current-sense node ALIVE sat between two off
devices: the sense pmos, whose gate PG is pulled to VDD, and the 50 nA sink,
whose gate NB is pulled to VSS. It settled by leakage to 0.97 V at tt, where
the kick inverter conducts, and the sensor drew 12.2 nA with EN low. This was
seen in the sensor bench's shutdown run at tt (full supply, EN low, from the
disabled operating point) with the start-up netlist before the fix. ALIVE is
now pulled to VSS by a minimum nfet on ENB, as VA and VB are, so the kick
inverter's input sits at a rail. The same run gives 3.4 nA at tt, 2.5 nA at
ss_cold and 47.7 nA at ff_hot (``signoff sim signoff/tsense.toml sensor`` at
each corner, schematic). Every other node that sits between the rails with EN
low is a diode-connected bias node (the OTA's loads and mirror, the DAC's
gate lines, the comparator's mirror), which carries only leakage and drives
no inverter.

Bias pin driven far above VDD by the bench
------------------------------------------

The benches fed IBIAS from an ideal 200 nA source with 500 Mohm beside it.
Whenever EN was low, the bias block opens the pin, so the source drove it to
99 V within the first microsecond and held it near 71 V until EN rose (the
first 12 us of the sensor bench before the change, at tt). The same happened
in the 30 us disable. No MCU does that, and the pin's junctions saw a stress
that silicon would not survive. The benches now feed IBIAS from a 1:1 pmos mirror of the
kit's pfet_01v8 (``bench/mcu_bias.spice``), whose output stops at VDD. Its
reference branch runs from a supply node of its own, so the sensor bench
counts only the 200 nA that reaches the pin in the IP's supply current.

Resistor unit of an illegal width
---------------------------------

The resistor unit of ``ptat_res`` was one res_xhigh_po strip 8.9 um wide. The
kit draws this resistor only 0.35, 0.69, 1.41, 2.85 or 5.73 um wide (Magic's
technology file for sky130A), and both DRC decks check only the minimum width,
so no check caught it. A unit is now two parallel strips of w 5.73, l 207.91,
which read 36,653.4 ohm at tt against 36,653.0 ohm before (a DC run of one unit
with the kit's combined library at 27 C). The larger area lowers a unit's spread
from 0.119 % to 0.081 % and the R2/R1 term at 85 C from 0.31 C to 0.21 C
(``signoff sim signoff/tsense.toml model --corner tt -j 3``). The strips add
capacitance, and the loop bench at ss_cold and -40 C gave 59.0 degrees of phase
margin against 59.4 degrees before. In the CI run of commit 38edfcd, whose
benches also carry the new bias mirror and so draw in another order, the unit's
spread read 0.112 % and the R2/R1 term 0.29 C. Forty draws resolve a spread only
to about 11 %, so neither run settles the gain from the larger area.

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

IBIAS track short of the switch
-------------------------------

The first drawing of ``bias`` failed the match of ``signoff extract
signoff/tsense.toml bias``: the switch's drain was a net of its own, and IBIAS
had no device. The IBIAS track in met2 ended at the switch's centre, 0.035 um
short of the via on its drain. Each track now runs to the terminal that it
serves, and the cell matches.

Bias copy at a lower drain than the diode
-----------------------------------------

The bias_ratio row of ``signoff run signoff/bias.toml`` read 0.4881 at
ss_cold against its 0.49 limit (0.4923 at tt, 0.4950 at ff_hot). The copy's
drain is held at 0.4 V, while the diode units sit at NB, 0.59 V at tt and
0.65 V at ss_cold, and the l 4 unit carries 8 to 9 % more current a volt of
drain in weak inversion. With the copy's drain at NB the ratio is 0.5000 at
every corner, on the schematic and on the extraction alike, so the drawing is
exact and the miss is the unit's output conductance. At the operating point of
the loop bench's deck at tt and 27 C (``signoff sim signoff/tsense.toml loop
--corner tt``, its run.sp with an op), the OTA's tail sits at 0.22 V (ratio
0.483) and the DAC's copy at 0.82 V (ratio 0.509), so 0.4 V was the level of
no copy at all, and the 0.49 to 0.51 limits had been set on the wrong belief
that every copy sits near 0.4 V. The circuit was not changed. The row now takes
the copy with its drain at NB, which judges the drawn diode, its wiring and its
switch, within 0.495 to 0.505 (0.49998 at every corner). The bench prints the
ratios at the tail's and the DAC copy's levels beside it (0.478 to 0.486 and
0.507 to 0.510 over the three corners). Those currents are the ones that every
whole-circuit row has always simulated. Bringing the tail to within 2 % of
IBIAS/2 would need longer or cascoded copies in every block, and that was not
tried.

Comparator's slow node routed beside the rows
---------------------------------------------

The first comparator layout brought every net that reaches more than one
wiring channel up on a spine beside the device rows. X, the node that the
pair's 100 nA tail charges, then ran across half the cell in four channels and
beside XB, which swings the other way. The extraction gave X 10.8 fF of wiring,
4.2 fF of it to XB, and the comparator_delay bench gave 4.54 us for a rising Q
at ff_hot and 1.92 us at tt against the 2 us limit, where the schematic gives
1.03 us and 0.51 us (``signoff sim signoff/comparator.toml comparator_delay
--corner tt,ss_cold,ff_hot -j 3``, with and without ``--schematic``). X1, X and
XB now rise on spines in columns of their own beside the devices that they
join, with a device column between X and XB, and the first inverter's gates
face each other between the rows, so that X stays in the two middle channels.
X carries 4.9 fF of wiring, 0.2 fF of it to XB, and the delay at ff_hot is
1.72 us. The schematic itself gives 1.03 us there, and the largest device load
on X is the first inverter's pair of gates (w 0.42, l 1, about 3.5 fF of gate
oxide each).

Start-up release too near the cold run current
----------------------------------------------

The first startup_release row (``signoff run signoff/startup.toml``) put the
kick's release at 347.5, 411.8 and 297.8 nA at tt, ss_cold and ff_hot, under a
470 nA limit taken as 80 % of 580 nA, the core's current at -40 C on typical
resistors. The bench's own operating point gives 511 nA at ss_cold and -40 C,
and R1's -2,500 ppm/K, which ngspice drops, takes that to about 430 nA in
silicon, so the release sat at 95 % of the cold run current, where the sense
and sink mismatch could leave the kick on in run. The sink XMSK was lengthened
from l 8 to l 10 (about 40 nA), which moves the release to 275.1, 327.9 and
234.1 nA, and the row's limit is 345 nA, 80 % of 430 nA.

Trim DAC's first draw
---------------------

The first extraction of the drawn ``dac`` (``signoff extract signoff/dac.toml
dac``) shorted TRIMP to TRIMN. The first-metal bar that joins each switch
pair's sources ran up to the drains' rows, so every bit node touched both trim
rails. The bar now stops at the sources. The next extraction left the last
diode of the 5:1 mirror off pgate, because the gate bar ended at the gate
strips and that drain lies 0.05 um beyond them. The bar now reaches it.

The first DRC of the cell (``signoff run signoff/dac.toml --only drc``) gave
errors in both decks. The tap columns and the ring's strips put contacts on top
of each other where they crossed, so the ring is now drawn between the columns.
The nitride cuts (npc) of each inverter's two gate contacts stood 0.25 um
apart, under the 0.27 um of rule npc.2, and one box now covers both. The
inverter's drain link left a 0.04 um notch in first metal beside the output
contact, and now starts below it. Both decks then reported no error.

Trim DAC's bit nodes on the OTA loads
-------------------------------------

The first redraw of ``dac`` with the units upright ran TRIMP and TRIMN once per
pair of rows in third metal, both switches at the unit's drain. It cut the
wiring to 52 fF on TRIMP and 55 fF on TRIMN (``signoff extract signoff/dac.toml
dac``), but 17 fF of it lay between the two nets, where each switch's link
crossed the other bus, and the loop's phase margin at ss_cold and -40 C rose
only from 56.6 to 58.2 degrees (``signoff sim signoff/tsense.toml loop --corner
ss_cold -j 2``). Moving the minus switch to the unit's source end, so that
TRIMN runs only between the sources, took both nets to 36 fF with nothing
between them and left the margin at 58.1 degrees. An on switch ties its bit
node to TRIMP or TRIMN, so the wiring of the joined bit nodes (160 fF on bit5
and about 200 fF on bits 4 to 0, against 36 fF per trim net) loaded the OTA's
nodes. The same bench with only the bit nodes' capacitors removed from the
extracted netlist gave 59.3 degrees, as the schematic does. Each unit now
steers its own node, which needs no wiring beyond the unit's own met3 line,
and the margin is 58.7 degrees.

The first DRC of that draw (``signoff run signoff/dac.toml``) gave 19 errors of
rule nsdm.1, where the minus switches of two rows faced each other 0.37 um
apart across TRIMN's gap. The row pitch went from 14.1 to 14.2 um.

Switch lines kicking the DAC's gate line
----------------------------------------

The clean-clone CI run of commit 69adb80, the first with all eight leaves
extracted, failed the calibration_code row at ff_hot: the DC search held code
51 and the FSM's transient code 52. Its bit 2 trial was decided the wrong way,
with OUT 520 mV below PG at the sampling edge where the DC search put it above.
With the DAC on its schematic, and every other leaf extracted, the transient
held 51 (``signoff sim`` of calib at ff_hot). The drawn DAC ran its unit gate
line, ``gate``, on a spine among the switch lines' spines and on a track beside
theirs in every row, which gave 24.4 fF to D5, 20.2 fF to D3 and 10.9 fF to D4
(``signoff extract signoff/dac.toml dac``). ``gate`` is held only by the 30
reference diodes at 20 nA, so each trial edge kicked it by millivolts and it
recovered over microseconds, while OUT, open loop in the search, integrated
the DAC's disturbed current. ``gate`` now has its own spine beyond TRIMP's, and
a grounded track shields its track in every row, which leaves 15.1, 4.3 and
7.3 fF. The transient then holds 51, with OUT 244 mV above PG at bit 2. Run
once more with every switch line's capacitance to ``gate`` removed from the
extracted netlist, that trial gave 236 mV, so what coupling is left moves OUT
by 8 mV.

Loop margin set by the input switches in mismatch
-------------------------------------------------

The loop bench over 20 mismatch samples at ss_cold and -40 C (``signoff sim
signoff/tsense.toml loop --corner ss_cold --samples 20``, the deck of commit
fc4110c) gave a phase margin of 17.2 to 75.6 degrees, 58.7 without mismatch,
against the specification's 55. A copy of the deck that changed only its
control lines printed the phase of V(INP) against V(VB) at 20 kHz: the lag
ran from 0.9 to 47.7 degrees over the same 20 samples, and the margin fell by
about one degree for each degree of lag (sample 10: 47.7 degrees of lag, 17.2
of margin). The OTA's input switches were minimum transmission gates of
regular devices. At ss_cold they pass VA's 0.79 V with the nfet's gate drive
of 0.83 V under its threshold with body effect and the pfet's 0.79 V under
its own, so their conductance followed each draw's threshold exponentially
(0.07 to 9 uS over 20 samples), and against the input pair's 0.6 pF of gate
they set a pole anywhere from 10 kHz to 900 kHz. The run and preset switches
between OUT and PG were near threshold as well, 3.8 uS at tt and -40 C, where
PG sits at 0.95 V, and left OUT 0.28 mV short of PG at the end of a preset.

The nfet half of the three input switches is now nfet_01v8_lvt of l 0.3,
which conducts 19 to 32 uS at 0.79 V at ss_cold over 20 samples (l 0.15 gave
as little as 3.2 uS, because the lvt threshold rises at its shortest length).
The run and preset switches took lvt nfet halves of the same l 0.5, 20 to
53 uS at every corner, which leak 18.5 pA at ff_hot against 5.7 pA before.
The pfet halves stay regular, because an lvt pfet leaked about 14 nA at
ff_hot. The phase lag of INP at 20 kHz at ss_cold is now 0.09 to 0.19
degrees, and the margin over 20 samples is at least 77.5 degrees at every
corner at -40 and 85 C on the redrawn extraction. held_gate_move at ff_hot
moved from 1.8074 to 1.8096 mV and preset_step at ss_cold from 0.0079 to
0.0081 mV, so the added leakage and charge are negligible.

KLU in the sensor deck
----------------------

KLU made the sensor deck about 6 % faster at tt, but 5 of 20 mismatch samples
at tt (``signoff sim signoff/tsense.toml sensor --corner tt --samples 20``)
then stopped on "out of range for ^" in a res_xhigh_po body during the
operating point of the run with EN low, which gmin stepping recovered and
which voids a run. With ngspice's default solver the same 20 samples gave no
such line, so the deck keeps it. The deck still sets xtrtol to the analog
default of 7, because the XSPICE bridges otherwise cut trtol to 1; at tt the
figures moved by at most 0.0005 C and 0.02 mV and the run took 30 % less
time.

Second kick during the start
----------------------------

Over 20 mismatch samples at ss_cold on the extracted leaves (``signoff sim
signoff/tsense.toml sensor --corner ss_cold --samples 20``, commit fc4110c),
three parts overshot PG during the start, so that the core current fell below
the kick's release again, and the kick fired a second time at 44.6, 43.5 and
49.7 us. The hold then caught PG up to 10 mV from where a part that kicked once
holds it, the loop rang after the release, and the three parts read 0.46, 0.20
and 1.16 C apart at their first and second enable with one code. The same run
with the new sensor figures (commit a081ec4) showed PG still moving by up to
30.7 mV in the cycle before the hold (figure hold_settling_mv).

The first attempt latched the kick off once ALIVE had first risen, until EN
fell: KICK was ALIVE nor STARTED, and STARTED was KICK inverted, cleared by a
pull-down on ENB. With the old input switches it made two parts worse on the
schematic at ss_cold: a part with little phase margin overshot until the core
nearly stopped, the second kick had been what pulled it back, and without it
PG was still moving 67 mV a cycle at the hold and the part read 2.13 and 8.40 C
at its two enables. With the new input switches (the entry above) the clean-
clone CI run of commit a53e51b met both new whole-circuit rows at every corner,
but every command bench's power-up, a transient from every node at VSS with EN
already high, ended in the zero-current state (PG within 30 mV of VDD, VA at
0.12 to 0.16 V, in all 180 temperature runs): the latch was set in the first
nanoseconds, the loop then fell to zero current, and no kick followed. A core
that stops after its start would stay dead in silicon in the same way. The
second attempt added a dead-core sense, a second leg on PG whose output cleared
the latch below about 120 nA of core current, which brought the power-ups back
to the run state. Its CI run (commit fac2b75) stopped 7 of 180 temperature runs
and 6 of 120 loop runs after source stepping, which the benches did not then
accept as a recovery (a case-sensitive match on ngspice's "Source stepping
completed", now mended), and the latch left a node between two off pmos in run
and a second state at DC.

Neither was kept. The second kick came from the ringing of a loop with little
phase margin, and with the new input switches every part has 77 degrees or
more. With the plain kick inverter and those switches, the 20 parts at ss_cold
on the extracted leaves each held PG moving at most 0.16 mV in the cycle before
the hold and read exactly the same at both enables (commit c208e2f,
``signoff sim signoff/tsense.toml sensor --corner ss_cold --samples 20``). The
start-up keeps its inverter, which restarts a core that stops at any time, and
the whole-circuit rows over 20 samples at every corner (function_mismatch and
reading_repeat) guard the settled hold.

Shutdown current not in the kick path
-------------------------------------

The kick path is now opened by an nfet on EN at its top, and its inner nodes
are held at VSS with EN low, so that no node of the start-up floats. With the
kick latch of the entry above the shutdown current at ff_hot moved only from
44.86 to 44.83 nA (sensor bench, no mismatch, extracted). A breakdown by device at ff_hot put 36.9 nA of it in the
comparator's output pmos XMI2P (w 0.84, l 0.15), which is off with Q low and
leaks drain to source at ff and 85 C, and about 2.7 nA in calsw. The start-up
drew under 0.2 nA before the change as well. Every shutdown row holds (at most
100 nA at every corner and 10 nA at tt); the comparator's output stage is left
as it is and listed in ``signoff/pending``.
