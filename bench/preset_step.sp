cairn-thermo preset step of calsw
.param vcm=0.672 vdrop=0.812 shared=0

* supply and the bias reference of two NB units at 200 nA
Vsup VDD 0 {vdd}
Ibias VDD NB 200n
XREF1 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core side in the search: VA and VB at the run level, PG held on the smallest mirror gate load
Vva VA 0 {vcm}
Vvb VB 0 {vcm}
CPG PG VDD 60p

* OTA side: its output node, first at PG's level, then left at VSS by a decision
* 50 fF is the OTA's output junctions, the comparator's gate and the wire to both.
COUT OUT 0 50f
.ic v(PG)={vdd-vdrop} v(OUT)={(vdd-vdrop)*(1-shared)}

* search: CAL high, one PRESET pulse of a cycle's half from the FSM's buffer
Vcal CAL 0 {vdd}
Vpre PRESET 0 PWL(0 0 2u 0 2.002u {vdd} 7u {vdd} 7.002u 0)

XDUT VDD 0 VA VB PG OUT INP INN NB CAL PRESET calsw

.control
set num_threads=1

* the cell's own step, OUT already at PG
tran 2n 10u
meas tran pg_before find v(pg) at=1.9u
meas tran pg_after find v(pg) at=9.9u
meas tran out_after find v(out) at=9.9u
let pg_step_mv = 1e3*(pg_after-pg_before)
let out_error_mv = 1e3*(out_after-pg_after)
echo "pg_step_mv = $&pg_step_mv"
echo "out_error_mv = $&out_error_mv"

* the step with OUT's charge shared, OUT starting at VSS
alterparam shared=1
reset
tran 2n 10u
meas tran pg_before find v(pg) at=1.9u
meas tran pg_after find v(pg) at=9.9u
meas tran out_start find v(out) at=1.9u
let pg_share_mv = 1e3*(pg_after-pg_before)
let out_start_v = out_start
echo "pg_share_mv = $&pg_share_mv"
echo "out_start_v = $&out_start_v"
.endc
.end
