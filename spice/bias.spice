* bias
* Every bias line is one gate line NB. The unit is nfet_01v8 w 1, l 4 at 100 nA
* in weak inversion, and each block copies it with repeated unit instances.
.subckt bias VDD VSS IBIAS EN NB

* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only, minimum width; l 0.5 halves the crowbar current on a slow EN
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as its pmos, drives one gate

* input switch, wide so it drops a few mV at 1.62 V
XMSW IBIAS EN NB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode, two units for 200 nA
XMD1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy units at both ends of the diode row, every terminal on VSS
XMDD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NB to VSS when disabled, so every copy is off
XMOFF NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, discharges NB only while EN is low; l 0.5 for low leakage off
.ends bias
