cairn-thermo bias mirror ratio
.include bench/mcu_bias.spice

* supply, enable and IBIAS from the MCU's mirror
Vsup VDD 0 {vdd}
Ven EN 0 {vdd}
Xmcu VDD VDD IBIASM mcu_bias
Vibias IBIASM IBIAS 0
XDUT VDD 0 IBIAS EN NB bias

* one NB unit as the blocks copy it, its drain first at NB as the diode units' drains are
XCOPY D NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vd D 0 0.6

.control
set num_threads=1
* ratio with the copy's drain at NB
op
let nb_v = v(NB)
alter Vd dc = $&nb_v
op
let ibias_na = 1e9*i(Vibias)
let nb_v = v(NB)
let bias_ratio = -i(Vd)/i(Vibias)
echo "ibias_na = $&ibias_na"
echo "nb_v = $&nb_v"
echo "bias_ratio = $&bias_ratio"

* ratio at the OTA tail's and the DAC copy's drain levels in the loop at tt
* The unit carries 8 to 9 % more current a volt of drain, so these differ from 0.5 by design.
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
