* comparator
* OUT of the OTA carries 2.6 fF from the drawn cell (charge of IN over a 60 mV step
* in the comparator_delay bench, every corner).
.subckt comparator VDD VSS IN REF NB EN Q

* enable inverter
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only, minimum width; l 0.5 for a small crowbar current
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as its pmos, drives one gate

* tail reference, one NB unit into a pmos diode
XMRS NR EN NRS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, as wide as the unit below so it drops only a few mV
XMR NRS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP NR NR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF NR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, pulls the tail gate to VDD when off, so the tail carries no current

* tail, 100 nA
XMT TAIL NR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, X rises when IN is above REF
XM1 X1 IN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 X REF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair dummies, one at each end of the row, every terminal on VDD
XMD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the pair, so both halves see the same neighbours
XMD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the pair

* mirror load
XM3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 X X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X low when disabled, so Q is low
XMC X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, only holds X low with no tail current

* output inverters, long first stage against crowbar current
XMI1P XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width; l 1 limits the crowbar current while X moves slowly
XMI1N XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same length as its pmos
XMI2P Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos width for equal edges into the FSM's input
XMI2N Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, a sharp edge for the synchroniser
.ends comparator
