cairn-thermo comparator delay
.param vdrop=0.812 overdrive=0.01 start=0.05

* supply, enable and the bias reference of two NB units at 200 nA
Vsup VDD 0 {vdd}
Ven EN 0 {vdd}
Ibias VDD NB 200n
XREF1 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REF at PG's run level; IN from 50 mV below to 10 mV above it at 10 us,
* back to 50 mV above at 30 us, then to 10 mV below at 40 us
Vref REF 0 {vdd-vdrop}
Vin IN 0 PWL(0 {vdd-vdrop-start} 10u {vdd-vdrop-start} 10.001u {vdd-vdrop+overdrive}
+ 30u {vdd-vdrop+overdrive} 30.001u {vdd-vdrop+start} 40u {vdd-vdrop+start} 40.001u {vdd-vdrop-overdrive})

* Q into the wire estimate that the sensor puts on COMP
XDUT VDD 0 IN REF NB EN Q comparator
CQ Q 0 10f

.control
set num_threads=1
tran 1n 60u 0 5n

* write the edges for bench/cell_figures.py, which takes each delay from IN crossing REF
set wr_singlescale
set wr_vecnames
wrdata comparator_delay.txt v(in) v(ref) v(q)

* IN's capacitance from the charge of the first step, which has settled by 30 us
meas tran in_charge integ i(vin) from=9.99u to=29.99u
meas tran in_before find v(in) at=9.99u
meas tran in_after find v(in) at=29.99u
let in_cap_ff = -1e15*in_charge/(in_after-in_before)
echo "in_cap_ff = $&in_cap_ff"
.endc
.end
