cairn-thermo bias mirror ratio
.include bench/mcu_bias.spice

* supply, enable and IBIAS from the MCU's mirror
Vsup VDD 0 {vdd}
Ven EN 0 {vdd}
Xmcu VDD VDD IBIASM mcu_bias
Vibias IBIASM IBIAS 0
XDUT VDD 0 IBIAS EN NB bias

* one NB unit as the blocks copy it
* In the loop bench at tt the OTA's tail sits at 0.22 V and the DAC's copy at 0.82 V,
* so the row holds the drain at 0.4 V between them and prints the ratio at both.
XCOPY D NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vd D 0 0.4

.control
set num_threads=1
* ratio at the row's drain level
op
let ibias_na = 1e9*i(Vibias)
let nb_v = v(NB)
let bias_ratio = -i(Vd)/i(Vibias)
echo "ibias_na = $&ibias_na"
echo "nb_v = $&nb_v"
echo "bias_ratio = $&bias_ratio"

* ratio with the copy's drain at NB, as in the diode units
alter Vd dc = $&nb_v
op
let ratio_at_nb = -i(Vd)/i(Vibias)
echo "ratio_at_nb = $&ratio_at_nb"

* ratio at the tail's and the DAC copy's drain levels
alter Vd dc = 0.22
op
let ratio_at_tail = -i(Vd)/i(Vibias)
echo "ratio_at_tail = $&ratio_at_tail"
alter Vd dc = 0.82
op
let ratio_at_dac = -i(Vd)/i(Vibias)
echo "ratio_at_dac = $&ratio_at_dac"

* copy current with EN low
alter Vd dc = 0.4
alter Ven dc = 0
op
let copy_off_na = -1e9*i(Vd)
echo "copy_off_na = $&copy_off_na"
.endc
.end
