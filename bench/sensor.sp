cairn-thermo sensor from power-up
.include spice/tsense_analog.spice
.include spice/tsense.spice
.include bench/mcu_bias.spice

* Both runs share this deck. The first ramps the supply and reads twice; the
* second starts at full supply with EN low, from the operating point, where a
* node that floats with EN low has settled by leakage.
.param ramp_start=0 enable=1 clock_period=10u

* reading times from the clock: CAL_DONE comes 35 periods after the first edge at 12 us,
* and the second CAL_DONE at most 36 periods after the second enable
.param calibrated={12u+35*clock_period}
.param first_end={calibrated+38u}
.param second_start={first_end+35u+37*clock_period}
.csparam stop_time={second_start+22u}

* supply ramp from 0 V in 10 us
Vramp SUP 0 PWL(0 {ramp_start*vdd} 10u {vdd})
Rsupply SUP VDD 1
Vrefsup SUPREF 0 PWL(0 {ramp_start*vdd} 10u {vdd})

* EN from an MCU register at the end of the ramp, then low for 30 us after the reading
Venable ENS 0 PWL(0 0 10u 0 10.005u {enable*vdd} {first_end+5u} {enable*vdd} {first_end+5.005u} 0
+ {first_end+35u} 0 {first_end+35.005u} {enable*vdd})
Renable ENS EN 1k

* clock with 20 ns edges, 100 kHz unless a row slows it. Only the FSM's input bridge sees
* it, and 5 ns edges gave the same figures in 12 % more time.
Vclock CLKS 0 PULSE(0 {vdd} 12u 20n 20n {clock_period/2-20n} {clock_period})
Rclock CLKS CLK 1k

* bias current from the MCU's pmos mirror; its reference branch is not the IP's current
Xmcu SUP SUPREF IBIAS mcu_bias

* ADC input: 5 pF reset to 0 V, then 20 us acquisition through a gate of 2 kohm at 0.66 V and
* tt, once after power-up and once after the second enable. The temperature bench prints the
* gate's resistance at every corner (gate_ohm).
Vreset RESET 0 PWL(0 {vdd} {calibrated+16u} {vdd} {calibrated+16.005u} 0 {second_start-25u} 0
+ {second_start-24.995u} {vdd} {second_start-2u} {vdd} {second_start-1.995u} 0)
Vsample SAMPLE 0 PWL(0 0 {calibrated+18u} 0 {calibrated+18.005u} {vdd} {first_end} {vdd}
+ {first_end+5n} 0 {second_start} 0 {second_start+5n} {vdd} {second_start+20u} {vdd} {second_start+20.005u} 0)
Vsampleb SAMPLEB 0 PWL(0 {vdd} {calibrated+18u} {vdd} {calibrated+18.005u} 0 {first_end} 0
+ {first_end+5n} {vdd} {second_start} {vdd} {second_start+5n} 0 {second_start+20u} 0 {second_start+20.005u} {vdd})
XSN VPTAT SAMPLE CS 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XSP VPTAT SAMPLEB CS VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XRN CS RESET 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS CS 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

X1 VDD 0 EN CLK IBIAS VPTAT CAL_DONE tsense

.save v(cal_done) i(vramp) v(sup) v(cs) v(vptat) v(en) v(x1.d5) v(x1.d4) v(x1.d3) v(x1.d2) v(x1.d1)
+ v(x1.d0) v(x1.pg) v(x1.xanalog.out) v(x1.xanalog.va) v(x1.cal) v(x1.preset) v(x1.comp)

.control
* XSPICE gates cut trtol to 1 unless told otherwise. The analog default of 7 and a 1 us
* step limit gave the same figures within 0.0005 C, 0.02 mV and 0.01 uA at tt, in a third
* less time.
set xtrtol=7
tran 20n $&stop_time 0 1u
set wr_singlescale
set wr_vecnames
wrdata sensor.txt v(cal_done) i(vramp) v(sup) v(cs) v(vptat) v(en) v(x1.d5) v(x1.d4) v(x1.d3) v(x1.d2) v(x1.d1) v(x1.d0) v(x1.pg) v(x1.xanalog.out) v(x1.xanalog.va) v(x1.cal) v(x1.preset) v(x1.comp)

* shut down at full supply
alterparam ramp_start=1
alterparam enable=0
reset
tran 100n 40u
wrdata shutdown.txt i(vramp) v(en) v(sup)
.endc
.end
