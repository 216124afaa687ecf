* operating points of the loop benches: each cell in both selection states at both ends of the range, with the
* loser near, far and at a rail
.control
set wr_singlescale
set wr_vecnames

* The extracted cells have thousands of nodes, and keeping every node of 192 AC runs took 5 GB.
save v(x_lta1) v(x_wta1) v(x_lta2) v(x_wta2) v(drive_lta1) v(drive_wta1) v(drive_lta2) v(drive_wta2) i(vfollow_lta1) i(vfollow_wta1) i(vfollow_lta2) i(vfollow_wta2) i(vtail_lta1) i(vtail_wta1) i(vtail_lta2) i(vtail_wta2)

* The loser sits above the winner in a loser-take-all cell and below it in a winner-take-all cell.
* compose reads "1 -1" as one difference, so we store 0 and 1.
compose winner_take_all values 0 1 0 1
compose gap values 0.1 0.3 0

* test-mode code that puts each cell on the bus
compose code_tm0 values 1 0 1 0
compose code_tm1 values 0 1 1 0

let end_index = 0
foreach end low high
  let winner = 0.35 + end_index * (supply - 0.70)
  let cell_index = 0
  foreach cell lta1 wta1 lta2 wta2
    if bus > 0
      let tm0_level = supply * code_tm0[cell_index]
      let tm1_level = supply * code_tm1[cell_index]
      alter vtm0 dc = $&tm0_level
      alter vtm1 dc = $&tm1_level
    end
    foreach state 1 2
      let distance_index = 0
      foreach distance near far rail
        let direction = 1 - 2 * winner_take_all[cell_index]
        let loser = winner + direction * gap[distance_index]
        if distance_index = 2
          let loser = supply * (1 - winner_take_all[cell_index])
        end

        * levels of the cell's inputs y1 and y2
        let first = winner
        let second = loser
        if $state = 2
          let first = loser
          let second = winner
        end

        * channel levels that give them
        if cell_index < 2
          let level_a = first
          let level_b = second
          let level_c = supply / 2
        end
        if cell_index = 2
          let level_a = first
          let level_b = first - 0.1
          let level_c = second
        end
        if cell_index = 3
          let level_a = first
          let level_b = winner + 0.1
          let level_c = second
        end
        alter vsource_a dc = $&level_a
        alter vsource_b dc = $&level_b
        alter vsource_c dc = $&level_c

        alter vfollow_{$cell} ac = 1
        ac dec 20 1 1g
        let probe_v = v(x_{$cell})
        let probe_i = i(vfollow_{$cell})
        wrdata {$prefix}_{$cell}_y{$state}_{$end}_{$distance}_voltage.txt probe_v probe_i
        alter vfollow_{$cell} ac = 0
        alter ifollow_{$cell} ac = 1
        ac dec 20 1 1g
        let probe_v = v(x_{$cell})
        let probe_i = i(vfollow_{$cell})
        wrdata {$prefix}_{$cell}_y{$state}_{$end}_{$distance}_current.txt probe_v probe_i
        alter ifollow_{$cell} ac = 0
        destroy all

        if bus < 1
          alter vtail_{$cell} ac = 1
          ac dec 20 1 1g
          let probe_v = v(drive_{$cell})
          let probe_i = i(vtail_{$cell})
          wrdata tail_{$cell}_y{$state}_{$end}_{$distance}_voltage.txt probe_v probe_i
          alter vtail_{$cell} ac = 0
          alter itail_{$cell} ac = 1
          ac dec 20 1 1g
          let probe_v = v(drive_{$cell})
          let probe_i = i(vtail_{$cell})
          wrdata tail_{$cell}_y{$state}_{$end}_{$distance}_current.txt probe_v probe_i
          alter itail_{$cell} ac = 0
          destroy all
        end

        let distance_index = distance_index + 1
      end
    end
    let cell_index = cell_index + 1
  end
  let end_index = 1
end
.endc
