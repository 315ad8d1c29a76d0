tile: the 16 chains of the extracted 4 by 4 tile at the corner and at 1.8 V, 27 C

* supplies
Vdda vdda 0 {vdd}
Vnw vnw 0 {vdd}
Vddd vddd 0 {vddd}

* wordlines held low by kit buffers on the controller supply
Vwl_in wl_in 0 0
Xwl0_drv wl_in 0 0 vddd vddd wl0 sky130_fd_sc_hd__buf_1
Xwl1_drv wl_in 0 0 vddd vddd wl1 sky130_fd_sc_hd__buf_1
Xwl2_drv wl_in 0 0 vddd vddd wl2 sky130_fd_sc_hd__buf_1
Xwl3_drv wl_in 0 0 vddd vddd wl3 sky130_fd_sc_hd__buf_1

* bitlines at the rail through a precharge-like resistance, with the rest of the column's wire
Vbl bl_rail 0 {vdd}
Rbl0 bl_rail bl0 20k
Rbl1 bl_rail bl1 20k
Rbl2 bl_rail bl2 20k
Rbl3 bl_rail bl3 20k
Cbl0 bl0 0 20f
Cbl1 bl1 0 20f
Cbl2 bl2 0 20f
Cbl3 bl3 0 20f

Xtile vdda vnw 0 wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bk_tile4

.control
set num_threads=1

* Each operating point opens a new plot, so the corner's figures cross to the nominal run as strings.
let condition = 0
while condition lt 2
  if condition = 1
    option temp=27
    alter Vdda dc = 1.8
    alter Vnw dc = 1.8
    alter Vbl dc = 1.8
  end
  op
  let supply = v(vdda)

  * Devices of an extraction carry no names to probe, so the mean pair current is the VDDA current over the
  * tile's 80 pairs. The dummy gates and the read ports draw none of it.
  let pair = -i(Vdda) / 80

  * cell outputs and first nodes, row by row
  let out = vector(16) * 0 - 1
  let node = vector(16) * 0 - 1
  let out[0] = v(xtile.xcell_0_0_n4)
  let out[1] = v(xtile.xcell_0_1_n4)
  let out[2] = v(xtile.xcell_0_2_n4)
  let out[3] = v(xtile.xcell_0_3_n4)
  let out[4] = v(xtile.xcell_1_0_n4)
  let out[5] = v(xtile.xcell_1_1_n4)
  let out[6] = v(xtile.xcell_1_2_n4)
  let out[7] = v(xtile.xcell_1_3_n4)
  let out[8] = v(xtile.xcell_2_0_n4)
  let out[9] = v(xtile.xcell_2_1_n4)
  let out[10] = v(xtile.xcell_2_2_n4)
  let out[11] = v(xtile.xcell_2_3_n4)
  let out[12] = v(xtile.xcell_3_0_n4)
  let out[13] = v(xtile.xcell_3_1_n4)
  let out[14] = v(xtile.xcell_3_2_n4)
  let out[15] = v(xtile.xcell_3_3_n4)
  let node[0] = v(xtile.xcell_0_0_n0)
  let node[1] = v(xtile.xcell_0_1_n0)
  let node[2] = v(xtile.xcell_0_2_n0)
  let node[3] = v(xtile.xcell_0_3_n0)
  let node[4] = v(xtile.xcell_1_0_n0)
  let node[5] = v(xtile.xcell_1_1_n0)
  let node[6] = v(xtile.xcell_1_2_n0)
  let node[7] = v(xtile.xcell_1_3_n0)
  let node[8] = v(xtile.xcell_2_0_n0)
  let node[9] = v(xtile.xcell_2_1_n0)
  let node[10] = v(xtile.xcell_2_2_n0)
  let node[11] = v(xtile.xcell_2_3_n0)
  let node[12] = v(xtile.xcell_3_0_n0)
  let node[13] = v(xtile.xcell_3_1_n0)
  let node[14] = v(xtile.xcell_3_2_n0)
  let node[15] = v(xtile.xcell_3_3_n0)

  * bits as one 16-bit code, and the smallest drain-source voltage of a generator
  let code = 0
  let ones = 0
  let unresolved = 0
  let headroom = supply
  let margin = supply
  let index = 0
  while index lt 16
    let bit = out[index] gt supply / 2
    let code = code + bit * 2^index
    let ones = ones + bit
    let unresolved = unresolved + (out[index] gt 0.1 * supply and out[index] lt 0.9 * supply)
    let unresolved = unresolved + (node[index] le 0 or node[index] ge supply)
    let headroom = min(headroom, min(node[index], supply - node[index]))
    let margin = min(margin, abs(out[index] - supply / 2))
    let index = index + 1
  end

  * A chain left between the rails, or a node never written, has no bit: stop rather than print figures.
  if unresolved gt 0
    echo "tile: $&unresolved chain outputs or first nodes are not at a valid level"
    quit 1
  end

  if condition = 0
    set corner_code = "$&code"
    set corner_ones = "$&ones"
    set corner_headroom = "$&headroom"
    set corner_pair = "$&pair"
    set corner_margin = "$&margin"
    let node_mean = mean(node)
    set corner_node = "$&node_mean"
  else
    set nominal_code = "$&code"
    set nominal_headroom = "$&headroom"
  end
  let condition = condition + 1
end

* bits that differ between the two codes
let corner = $corner_code
let nominal = $nominal_code
let flips = 0
let index = 0
while index lt 16
  let flips = flips + ((corner - 2 * floor(corner / 2)) ne (nominal - 2 * floor(nominal / 2)))
  let corner = floor(corner / 2)
  let nominal = floor(nominal / 2)
  let index = index + 1
end

let flip_pct = 100 * flips / 16
let one_pct = 100 * $corner_ones / 16
let vds_min_mv = 1000 * $corner_headroom
let vds_min_nominal_mv = 1000 * $nominal_headroom
let out_margin_v = $corner_margin
let n0_mean_v = $corner_node
let pair_mean_pa = 1e12 * $corner_pair
let gmin_ratio = $corner_pair / (1e-15 * $corner_node)
echo "flip_pct = $&flip_pct"
echo "one_pct = $&one_pct"
echo "vds_min_mv = $&vds_min_mv"
echo "vds_min_nominal_mv = $&vds_min_nominal_mv"
echo "out_margin_v = $&out_margin_v"
echo "n0_mean_v = $&n0_mean_v"
echo "pair_mean_pa = $&pair_mean_pa"
echo "gmin_ratio = $&gmin_ratio"
rusage
.endc
.end
