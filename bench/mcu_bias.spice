* MCU bias source
* The MCU's bias output is a pmos mirror, so a pin that the IP opens stops at VDD.
* The reference branch runs from its own supply node, so a bench can leave it out
* of the IP's supply current.
.subckt mcu_bias VDD VDDREF IBIAS

* reference sink of 200 nA, which falls to zero as its node reaches ground
Bref REF 0 I=200n*max(0, tanh(v(REF)/0.02))

* 1:1 mirror, long devices for a flat output
XMD REF REF VDDREF VDDREF sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO IBIAS REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mcu_bias
