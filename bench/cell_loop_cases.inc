* drive and operating points of a rank cell's own loop bench: both states at both ends, loser near and far
rsource1 source1 y1 10k
rsource2 source2 y2 10k
ibias vdd ibias 1u

.csparam supply={vdd}
vsupply vdd 0 {vdd}
vsource1 source1 0 dc 0.5
vsource2 source2 0 dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose gap values 0.1 0.3

let end_index = 0
foreach end low high
  let winner = 0.35 + end_index * (supply - 0.70)
  foreach state 1 2
    let distance_index = 0
    foreach distance near far
      let loser = winner + direction * gap[distance_index]
      let first = winner
      let second = loser
      if $state = 2
        let first = loser
        let second = winner
      end
      alter vsource1 dc = $&first
      alter vsource2 dc = $&second

      alter vprobe ac = 1
      ac dec 20 1 1g
      let probe_v = v(x)
      let probe_i = i(vprobe)
      wrdata loop_y{$state}_{$end}_{$distance}_voltage.txt probe_v probe_i
      alter vprobe ac = 0
      alter iprobe ac = 1
      ac dec 20 1 1g
      let probe_v = v(x)
      let probe_i = i(vprobe)
      wrdata loop_y{$state}_{$end}_{$distance}_current.txt probe_v probe_i
      alter iprobe ac = 0

      let distance_index = distance_index + 1
    end
  end
  let end_index = 1
end
.endc
