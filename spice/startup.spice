* startup
* The kick senses the core current, not VA, so a core that was enabled
* again with VA still charged is kicked as well.
.subckt startup VDD VSS PG VA VB NB HOLD EN

* enable and hold inverters
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only, minimum width; l 0.5 for a small crowbar current
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as its pmos, drives four gates
XMHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only, minimum width, as the enable inverter
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as its pmos, drives one gate

* PG to VDD when disabled, regular pfet for low leakage onto PG
XMPU PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VA and VB to VSS when disabled
XMDA VA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, empties VA within the 30 us disable; l 0.5 for low leakage in run
XMDB VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the VA pull-down

* ALIVE to VSS when disabled. Both of its devices are off then, and a floating ALIVE
* settles near mid-supply, where the kick inverter draws about 300 nA.
XMDS ALIVE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, as the VA pull-down

* core current sense, about 1/7 of a mirror unit
XMSN ALIVE PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 40 nA sink, so the kick stops once the core passes about 280 nA (234 to 328 nA over the
* corners). At ss_cold and -40 C the core runs at 511 nA in ngspice and at about 430 nA in
* silicon, where R1's temperature coefficient adds 17 %, so the kick stays off in run.
XMSK ALIVE NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick while the core is dead, long devices to keep the crowbar current small
XMIP KICK ALIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width; l 2 keeps the crowbar current small while ALIVE moves slowly
XMIN KICK ALIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same length as its pmos

* kick path, about 3 uA from PG, off in hold and with EN low
XMKE PG EN K0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width for low leakage with EN low; fully on in the kick, its gate at VDD
XMK1 K0 KICK K1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2 K1 HOLDB K2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK3 K2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21 ps=21
XMDK K2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size; holds the path's inner nodes at VSS with EN low
.ends startup
