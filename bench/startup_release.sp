cairn-thermo start-up release
.param vdrop=0.812

* supply, enable and the bias reference of two NB units at 200 nA; HOLD low
Vsup VDD 0 {vdd}
Ven EN 0 {vdd}
Vhold HOLD 0 0
Ibias VDD NB 200n
XREF1 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VA and VB at the core's run level
Vva VA 0 0.67
Vvb VB 0 0.67

* PG swept down from VDD by Vpg, which carries the kick; RUN holds PG's run level below VDD
Vpg VDD PG 0
Vrun RUN 0 {vdrop}

* one core mirror unit on PG, its drain at 0.6 V
XU1 U1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XU2 U2 PG U1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XU3 U3 PG U2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XU4 UD PG U3 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
Vunit UD 0 0.6

XDUT VDD 0 PG VA VB NB HOLD EN startup

.control
set num_threads=1
dc vpg 0 1.2 1m

* write the sweep for bench/cell_figures.py, which finds where the kick falls to half its peak
set wr_singlescale
set wr_vecnames
wrdata startup_release.txt i(vunit) i(vpg) v(run)
.endc
.end
