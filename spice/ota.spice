* ota
.subckt ota VDD VSS INP INN OUT NB TRIMP TRIMN

* sink the tail current
XTAIL1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA
XTAIL2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA
XTAIL3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA
XTAIL4 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA
XTAIL5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA

* steer with the input pair
XINP TRIMP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ W/L 40, weak inversion, low VGS for 0.5 V inputs
XINN TRIMN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ W/L 40, weak inversion, low VGS for 0.5 V inputs

* mirror the INP side into OUT through a cascode
XLOADP TRIMP TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, short enough for a 1 MHz pole
XSRCP1 PSRC TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCP2 PSRC TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCP3 PSRC TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XCASP OUT VCP PSRC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for 0.12 V of saturation voltage, small for little charge on OUT

* mirror the INN side the same way
XLOADN TRIMN TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, short enough for a 1 MHz pole
XSRCN1 NSRC TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCN2 NSRC TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCN3 NSRC TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XCASN MIRN VCP NSRC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XCASP, so both copies see one drain voltage

* sink the INN copy from OUT through a cascode
XMIRN1 MIRN MIRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1/8 keeps 0.12 to 0.18 V of saturation voltage, 64 um2 a side for matching
XMIRN2 MIRN MIRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of the diode
XSINK1 SINK MIRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the diode, 1:1
XSINK2 SINK MIRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the diode, 1:1
XCASO OUT VCN SINK VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.11 V of saturation voltage, small for little charge on OUT

* Bias the pmos cascodes from one NB unit through two long lvt diodes, whose drop
* leaves the copies and cascodes at least 0.07 V above saturation at every corner.
* With NB low every gate node rests on a diode: VCP at VDD, VCN and MIRN at VSS.
XBIASN VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NB reference unit, 100 nA
XBIASP1 BIASP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series give 0.38 to 0.51 V across the copies
XBIASP2 VCP VCP BIASP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half of the diode

* Bias the nmos cascode from a copy of that branch. The lvt diode sets the sink's
* drain about 0.3 V below MIRN, which leaves the cascode 0.22 V at 1.62 V and -40 C.
XFEED1 FEED VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the diode, 100 nA
XFEED2 VCN VCP FEED VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the diode, 100 nA
XSHIFT BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, sets the sink's drain at 0.32 to 0.45 V
XCASD VCN VCN BIASN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near XCASO's current density at 100 nA, so their VGS cancel
.ends ota
