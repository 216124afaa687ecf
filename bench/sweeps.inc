* DC sweeps: the swept input crosses the range while the other two sit at two of low, middle and high
.csparam supply={vdd}
vsupply vdd 0 {vdd}
vsource_a source_a 0 dc 0.5
vsource_b source_b 0 dc 0.5
vsource_c source_c 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
set columns = ( v(source_a) v(source_b) v(source_c) v(a) v(b) v(c) v(out) v(xvoter.min_ab) v(xvoter.max_ab) v(xvoter.min_maxab_c) )
set headroom = ( v(xvoter.xlta1.t) v(xvoter.xlta1.drain1) v(xvoter.xlta1.drain2) v(xvoter.xlta1.drain3) v(xvoter.xwta1.t) v(xvoter.xwta1.fold1) v(xvoter.xwta1.fold2) v(xvoter.xwta1.fold3) v(xvoter.xlta2.t) v(xvoter.xlta2.drain1) v(xvoter.xlta2.drain2) v(xvoter.xlta2.drain3) v(xvoter.xwta2.t) v(xvoter.xwta2.fold1) v(xvoter.xwta2.fold2) v(xvoter.xwta2.fold3) )
save $columns $headroom

let low = 0.25
let high = supply - 0.25
let levels = vector(3)
let levels[0] = low
let levels[1] = supply / 2
let levels[2] = high

* level pairs, by index into levels
compose first values 0 2 0 1 1 2
compose second values 2 0 1 0 2 1

let k = 0
while k < pairs
  let first_level = levels[first[k]]
  let second_level = levels[second[k]]

  alter vsource_b dc = $&first_level
  alter vsource_c dc = $&second_level
  dc vsource_a $&low $&high $&sweep_step
  wrdata sweep_a_{$&k}.txt $columns $headroom

  alter vsource_a dc = $&first_level
  alter vsource_c dc = $&second_level
  dc vsource_b $&low $&high $&sweep_step
  wrdata sweep_b_{$&k}.txt $columns $headroom

  alter vsource_a dc = $&first_level
  alter vsource_b dc = $&second_level
  dc vsource_c $&low $&high $&sweep_step
  wrdata sweep_c_{$&k}.txt $columns $headroom

  let k = k + 1
end
.endc
