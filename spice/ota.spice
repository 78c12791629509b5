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

* mirror the INP side into OUT
XLOADP TRIMP TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, short enough for a 1 MHz pole
XSRCP1 OUT TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCP2 OUT TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCP3 OUT TRIMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy

* mirror the INN side
XLOADN TRIMN TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, short enough for a 1 MHz pole
XSRCN1 MIRN TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCN2 MIRN TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy
XSRCN3 MIRN TRIMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit, 1:3 copy

* sink the INN copy from OUT
XMIRN MIRN MIRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion for matching
XSINK OUT MIRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow bin has the lowest gds at 0.75 uA

.ends ota
