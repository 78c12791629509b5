cairn-thermo resistor ratio of ptat_res

* the array with R1 and R2 at their run currents
XDUT VB VE2 VOUT 0 ptat_res
Vve2 VE2 0 0.59
Ir1 0 VB 0.75u
Ir2 0 VOUT 2.25u

* the behavioural strips can settle at hundreds of volts without a start
.nodeset v(VB)=0.67 v(VOUT)=0.66

.control
set num_threads=1
op
let r1 = (v(VB)-v(VE2))/0.75u
let r2 = v(VOUT)/2.25u
let r1_kohm = r1/1000
let r2_kohm = r2/1000
let ratio_error_pct = 100*(r2/r1/(8/3)-1)
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
