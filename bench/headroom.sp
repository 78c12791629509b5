cairn-thermo OTA headroom
.param vcm=0.79 vdrop=0.9

* supply and the bias reference of two NB units at 200 nA
Vsup VDD 0 {vdd}
Ibias VDD NB 200n
XREF1 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INN at the core's VA; INP servoed at DC so that OUT sits at its run level, open at AC
Vcm CM 0 {vcm}
Vset SET 0 {vdd-vdrop}
Bservo SERVO 0 V=v(CM)-100*(v(OUT)-v(SET))
Lservo SERVO INP 1T
Cservo INP INPAC 1
Vac INPAC 0 DC 0 AC 1

* run load: the mirror gates on PG, and the trim DAC at code 100000
XDUT VDD 0 INP CM OUT NB TRIMP TRIMN ota
CLOAD OUT 0 56p
ITRIMP TRIMP 0 28n
ITRIMN TRIMN 0 28n

.control
set num_threads=1
* operating point and gain at the run output level
op
let cm_at_run = v(cm)
set va_run = "$&cm_at_run"
* drain-source voltages of the pair and the tail from nets, which the extraction keeps
let pair_vds_mv = 1000*(v(trimp)-v(xdut.tail))
let tail_vds_mv = 1000*v(xdut.tail)
echo "pair_vds_mv = $&pair_vds_mv"
echo "tail_vds_mv = $&tail_vds_mv"
ac lin 1 0.1 0.1
let gain_db = db(mag(v(out)))
echo "gain_db = $&gain_db"

* sweep the input common mode for 60 dB
set cm_lo = 9
set cm_hi = 0
foreach cm 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30 1.32 1.34 1.36 1.38 1.40
  alterparam vcm = $cm
  reset
  op
  ac lin 1 0.1 0.1
  let g = db(mag(v(out)))
  echo cm $cm gain $&g
  if g >= 60
    if $cm_lo > 5
      set cm_lo = $cm
    end
    set cm_hi = $cm
  end
end

* take the nearer 60 dB limit from VA
let below = $va_run - $cm_lo
let above = $cm_hi - $va_run
let cm_margin_mv = 1000*above
if below < above
  let cm_margin_mv = 1000*below
end
echo "cm_low_v = $cm_lo"
echo "cm_high_v = $cm_hi"
echo "cm_margin_mv = $&cm_margin_mv"
.endc
.end
