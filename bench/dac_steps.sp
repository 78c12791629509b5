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

* write the outputs by code and the half cell's output for bench/cell_figures.py
set wr_singlescale
set wr_vecnames
setplot const
let code = vector(64)
setscale code
wrdata dac_steps.txt output
let trial = vector(1)
setscale trial
wrdata dac_half.txt half_output
.endc
.end
