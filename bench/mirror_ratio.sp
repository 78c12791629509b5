cairn-thermo mirror ratio of ptat_core

* supply and the core
Vsup VDD 0 {vdd}
Vgnd VSS 0 0
XDUT VDD VSS PG VA VB VE2 VOUT ptat_core

* VA rests on Q1 as in the sensor, so all of A's current is Q1's emitter current.
* VB follows VA as the OTA holds it, and VE2 sits one delta-Vbe below.
Evb VBX 0 VA 0 1
Vmb VB VBX 0
Eve2 VE2X OFS VA 0 1
Vofs OFS 0 -0.08
Vme2 VE2X VE2 0
Vout VOUT 0 0.66

* servo PG to 0.75 uA in A, from 0.8 V below the supply
Bpg PG 0 V={vdd}-0.8+1e7*(i(Vgnd)-i(Vme2)-0.75u)

.control
set num_threads=1
op
let ia = i(Vgnd)-i(Vme2)
let ib = i(Vmb)
let ik = i(Vout)
let ia_ua = 1e6*ia
let k_ratio = ik/ia
let b_ratio = ib/ia
let pg_v = v(PG)
let va_v = v(VA)
echo "ia_ua = $&ia_ua"
echo "pg_v = $&pg_v"
echo "va_v = $&va_v"
echo "k_ratio = $&k_ratio"
echo "b_ratio = $&b_ratio"
.endc
.end
