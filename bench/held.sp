* held: one input held at 0 V or VDD while the other two cross the range
.include fixture.inc
.include normal_mode.inc
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vsource_a source_a 0 dc 0.5
vsource_b source_b 0 dc 0.5
vsource_c source_c 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
set columns = ( v(source_a) v(source_b) v(source_c) v(out) i(vsource_a) i(vsource_b) i(vsource_c) v(xvoter.xlta1.t) v(xvoter.xwta1.t) v(xvoter.xlta2.t) v(xvoter.xwta2.t) )
save $columns

let low = 0.3
let high = supply - 0.3
let levels = vector(3)
let levels[0] = low
let levels[1] = supply / 2
let levels[2] = high
let held_levels = vector(2)
let held_levels[1] = supply

* Held input, swept input and fixed input are a b c, then b c a, then c a b. A table is named by the
* held input, its level (0 for 0 V, 1 for VDD) and the fixed input's level (0 low, 1 middle, 2 high).
let j = 0
while j < 2
  let held = held_levels[j]
  let k = 0
  while k < 3
    let fixed = levels[k]

    alter vsource_a dc = $&held
    alter vsource_c dc = $&fixed
    dc vsource_b $&low $&high 0.01
    wrdata held_a_{$&j}_{$&k}.txt $columns

    alter vsource_b dc = $&held
    alter vsource_a dc = $&fixed
    dc vsource_c $&low $&high 0.01
    wrdata held_b_{$&j}_{$&k}.txt $columns

    alter vsource_c dc = $&held
    alter vsource_b dc = $&fixed
    dc vsource_a $&low $&high 0.01
    wrdata held_c_{$&j}_{$&k}.txt $columns

    let k = k + 1
  end
  let j = j + 1
end
.endc
