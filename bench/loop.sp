cairn-thermo PTAT loop gain
.include spice/tsense_analog.spice
.include bench/mcu_bias.spice

* supply, enable and bias as in use
Vsup VDD 0 {vdd}
Ven EN 0 {vdd}
Xmcu VDD VDD IBIAS mcu_bias

* run mode at code 100000
Vd5 D5 0 {vdd}
Vd4 D4 0 0
Vd3 D3 0 0
Vd2 D2 0 0
Vd1 D1 0 0
Vd0 D0 0 0
Vhalf HALF 0 0
Vcal CAL 0 0
Vpreset PRESET 0 0
Vcmpen CMPEN 0 0

* VPTAT loaded by the sampled ADC capacitor
XCS VPTAT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Middlebrook's double injection at the run switch, loop closed at DC
Vinject PG PGSW DC 0 AC 1
Iinject 0 PG DC 0 AC 0

X1 VDD 0 EN IBIAS VPTAT D5 D4 D3 D2 D1 D0 HALF CAL PRESET CMPEN COMP PG PGSW tsense_analog
.nodeset v(PG)={vdd-0.85} v(x1.va)=0.67 v(x1.vb)=0.67 v(VPTAT)=0.66

.control
op
print v(pg) v(x1.va) v(vptat)
ac dec 40 0.1 100meg
set wr_singlescale
set wr_vecnames
let load_re = real(v(pg))
let load_im = imag(v(pg))
let driver_re = real(v(pgsw))
let driver_im = imag(v(pgsw))
wrdata loop_voltage.txt load_re load_im driver_re driver_im
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 0.1 100meg
let current_re = real(i(vinject))
let current_im = imag(i(vinject))
wrdata loop_current.txt current_re current_im
.endc
.end
