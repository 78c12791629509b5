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
