cairn-thermo trim DAC steps
.param trim_drop=0.77

* supply and the bias reference of two NB units at 200 nA
Vsup VDD 0 {vdd}
Ibias VDD NB 200n
XREF1 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 NB NB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code inputs, all low to start
Vd5 D5 0 0
Vd4 D4 0 0
Vd3 D3 0 0
Vd2 D2 0 0
Vd1 D1 0 0
Vd0 D0 0 0
Vhalf HALF 0 0

* trim outputs held at the OTA load level of the loop's operating point
Vtrimp TRIMP 0 {vdd-trim_drop}
Vtrimn TRIMN 0 {vdd-trim_drop}

XDUT VDD 0 NB D5 D4 D3 D2 D1 D0 HALF TRIMP TRIMN dac

.control
set num_threads=1

* Results go in the constants plot, declared before the first op, because
* every op starts a plot of its own and hides the vectors made in the last one.
let high = 0
let code = 0
let output = vector(64)
let half_output = 0
op
let const.high = v(vdd)

* sweep the 64 codes, D5 outermost, so the index is the code
foreach d5 0 1
  alter vd5 dc = $d5 * $&high
  foreach d4 0 1
    alter vd4 dc = $d4 * $&high
    foreach d3 0 1
      alter vd3 dc = $d3 * $&high
      foreach d2 0 1
        alter vd2 dc = $d2 * $&high
        foreach d1 0 1
          alter vd1 dc = $d1 * $&high
          foreach d0 0 1
            alter vd0 dc = $d0 * $&high
            op
            let output[code] = i(vtrimn) - i(vtrimp)
            let code = code + 1
          end
        end
      end
    end
  end
end

* half cell at code 100000
alter vd5 dc = $&high
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
alter vhalf dc = $&high
op
let const.half_output = i(vtrimn) - i(vtrimp)

* step error against the end-point LSB
let lsb = (output[63] - output[0]) / 63
let dnl_lsb = 0
let index = 1
while index < 64
  let error = abs(output[index] - output[index - 1] - lsb) / lsb
  if error > dnl_lsb
    let dnl_lsb = error
  end
  let index = index + 1
end

* half cell's step below the code, and the imbalance at zero trim
let lsb_na = 1e9 * lsb
let half_lsb = (output[32] - half_output) / lsb
let zero_lsb = output[32] / lsb
echo "lsb_na = $&lsb_na"
echo "dnl_lsb = $&dnl_lsb"
echo "half_lsb = $&half_lsb"
echo "zero_lsb = $&zero_lsb"
.endc
.end
