* calsw
* Small transmission gates of balanced halves, because OUT is a node of
* about 100 fF in calibration and takes their charge.
.subckt calsw VDD VSS VA VB PG OUT INP INN NB CAL PRESET

* control inverters
XMCP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives four switch gates
XMCN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives four switch gates
XMPP PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives one NOR input
XMPN PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives one NOR input

* INP to VB in run
XMRBN INP CALB VB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, 19 uS or more at 0.79 V at ss_cold, l 0.3 because the lvt threshold rises at l 0.15
XMRBP INP CAL VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ balances the nfet's charge

* INP to VA in calibration
XMCAN INP CAL VA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XMRBN
XMCAP INP CALB VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ balances the nfet's charge

* INN to VA, always on, matches the INP path
XMNAN INN VDD VA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the INP switches
XMNAP INN VSS VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same size as the INP switches

* run switch, OUT to PG, long for low leakage while PG holds
XMRN OUT CALB PG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, well on at PG at every corner, leaks under 20 pA at ff_hot
XMRP OUT CAL PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ balances the nfet's charge

* The preset switch closes for only 0.2 us after the rising edge of PRESET. While
* it is closed, the trial code drives the OTA open loop into the held PG at about
* 5 nA per LSB, so a preset held for the whole 10 us cycle would move PG by 15 to
* 19 mV over the search.

* delay the edge, starved by one NB unit so the delay holds at every corner
XMDP DELAY PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, recharges DELAY within a few ns of PRESET falling
XMDN DELAY PRESET STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, the NB unit sets the current
XMDB STARVE NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA
XCD DELAY VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, about 0.2 us to the squaring inverter's threshold at 100 nA

* square the slow edge
XMQP DELAYB DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against crowbar current while DELAY ramps
XMQN DELAYB DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against crowbar current while DELAY ramps

* gate PRESET with the delayed edge, high until DELAY falls
XMOP1 NOR1 PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, PULSE drives only three small gates
XMOP2 PULSE DELAYB NOR1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, PULSE drives only three small gates
XMON1 PULSE PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, holds PULSE low while PRESET is low
XMON2 PULSE DELAYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, ends the pulse when DELAY falls
XMBP PULSEB PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives one switch gate
XMBN PULSEB PULSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives one switch gate

* preset switch, OUT to PG for the pulse, long for low leakage while PG holds
XMSN OUT PULSE PG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMRN, so OUT settles to PG well inside the pulse
XMSP OUT PULSEB PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ balances the nfet's charge
.ends calsw
