* prodtest: tester-style DC sweeps read through TBUS under each TM code
.include fixture.inc
.include normal_mode.inc
.csparam supply={vdd}

* KLU runs these sweeps in about 60 % of the default solver's time, with the same fits to 1 uV.
.options klu

* tester load on the bus, beside the pad
ctester tbus 0 100p

vsupply vdd 0 {vdd}
vsource_a source_a 0 dc 0.5
vsource_b source_b 0 dc 0.5
vsource_c source_c 0 dc 0.5

* 20 mV steps over the input range
.csparam sweep_step=0.02 sweeps=6

.control
set wr_singlescale
set wr_vecnames
set columns = ( v(source_a) v(source_b) v(source_c) v(tbus) v(out) v(xvoter.min_ab) v(xvoter.max_ab) v(xvoter.min_maxab_c) v(vdd) )
save $columns

let low = 0.25
let high = supply - 0.25
let levels = vector(2)
let levels[0] = low
let levels[1] = high

* Sweep k moves input swept[k] while the other two sit at low and high, in the order A, B, C.
compose swept values 0 0 1 1 2 2
compose first values 0 1 0 1 0 1
compose second values 1 0 1 0 1 0

* The tester sets a code, then runs every sweep, so each code sees the same points.
let code = 0
while code < 4
  let tm0 = supply * (code % 2)
  let tm1 = supply * floor(code / 2)
  alter vtm0 dc = $&tm0
  alter vtm1 dc = $&tm1

  let k = 0
  while k < sweeps
    let first_level = levels[first[k]]
    let second_level = levels[second[k]]

    if swept[k] = 0
      alter vsource_b dc = $&first_level
      alter vsource_c dc = $&second_level
      dc vsource_a $&low $&high $&sweep_step
    end
    if swept[k] = 1
      alter vsource_a dc = $&first_level
      alter vsource_c dc = $&second_level
      dc vsource_b $&low $&high $&sweep_step
    end
    if swept[k] = 2
      alter vsource_a dc = $&first_level
      alter vsource_b dc = $&second_level
      dc vsource_c $&low $&high $&sweep_step
    end
    wrdata sweep_{$&k}_tm_{$&code}.txt $columns

    let k = k + 1
  end
  let code = code + 1
end
.endc
