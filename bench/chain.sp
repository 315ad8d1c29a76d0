chain: one cell's bit and offset at the corner and at 1.8 V, 27 C

* supplies
Vdda vdda 0 {vdd}
Vnw vnw 0 {vdd}
Vddd vddd 0 {vddd}

* wordline held low by a kit buffer on the controller supply
Vwl_in wl_in 0 0
Xwl_drv wl_in 0 0 vddd vddd wl sky130_fd_sc_hd__buf_1

* bitline at the rail through a precharge-like resistance, with its wire
Vbl bl_rail 0 {vdd}
Rbl bl_rail bl 20k
Cbl bl 0 25f

Xcell vdda vnw 0 wl bl bk_cell

* Offset probe. A bench current forced into the first node moves it along the generator's own
* diode curve, so the first-node voltage at which the output crosses mid-rail, less its voltage
* with no current, is the chain's input-referred offset. Positive offset reads as a 1.
* The sweep runs well past the generator's own current and lets the first node leave its diode
* curve if it must.
Iprobe 0 xcell.n0 0

.control
set num_threads=1

* Each analysis opens a new plot and vectors stay behind in the old one, so figures
* cross from one analysis to the next as variables.
let condition = 0
while condition lt 2
  if condition = 1
    option temp=27
    alter Vdda dc = 1.8
    alter Vnw dc = 1.8
    alter Vbl dc = 1.8
  end

  * operating point with no probe current
  alter Iprobe dc = 0
  op
  let supply = v(vdda)
  let node = v(xcell.n0)
  let out = v(xcell.n4)
  let pair = @m.xcell.xp0.msky130_fd_pr__pfet_01v8[id]
  let leak = 1e-15 * node
  let headroom = node
  if supply - node lt headroom
    let headroom = supply - node
  end
  let resolved = out gt supply / 2

  * An operating point that fell back to a transient one can leave the chain between the rails
  * or the generator without current. Stop rather than print its figures.
  if pair le 0
    echo "chain: the generator carries no current"
    quit 1
  end
  if out gt 0.1 * supply and out lt 0.9 * supply
    echo "chain: the output did not resolve to a rail"
    quit 1
  end
  let half = supply / 2
  let low = -50 * pair
  let high = 3 * pair
  let step = (high - low) / 400
  set supply = "$&supply"
  set node = "$&node"
  set out = "$&out"
  set pair = "$&pair"
  set leak = "$&leak"
  set headroom = "$&headroom"
  set resolved = "$&resolved"
  set half = "$&half"
  set step = "$&step"

  * coarse sweep along the generator's diode curve
  dc Iprobe $&low $&high $&step
  let crossing = 1e9
  meas dc crossing when v(xcell.n4)=$half
  if crossing gt 1e8
    echo "chain: output never crosses mid-rail over the probe range"
    quit 1
  end
  let low = crossing - $step
  let high = crossing + $step
  let fine = (high - low) / 200

  * fine sweep around the crossing
  dc Iprobe $&low $&high $&fine
  let trip = 1e9
  let stage_at = 1e9
  let stage_high = 1e9
  let stage_low = 1e9
  meas dc trip find v(xcell.n0) when v(xcell.n4)=$half
  meas dc stage_at find v(xcell.n1) when v(xcell.n4)=$half
  if trip gt 1e8 or stage_at gt 1e8
    echo "chain: the fine sweep missed the crossing"
    quit 1
  end
  let above = stage_at + 0.02
  let below = stage_at - 0.02
  meas dc stage_high find v(xcell.n0) when v(xcell.n1)=$&above
  meas dc stage_low find v(xcell.n0) when v(xcell.n1)=$&below
  if stage_high gt 1e8 or stage_low gt 1e8
    echo "chain: the first stage's gain could not be measured"
    quit 1
  end
  let offset = $node - trip
  let gain = 0.04 / abs(stage_low - stage_high)

  * the offset's sign must agree with the bit that the operating point resolved
  if abs(offset) gt 1e-4
    if (offset gt 0) ne $resolved
      echo "chain: offset sign disagrees with the resolved bit"
      quit 1
    end
  end

  if condition = 0
    set corner_offset = "$&offset"
    set corner_gain = "$&gain"
    set corner_bit = "$resolved"
    set corner_out = "$out"
    set corner_headroom = "$headroom"
    set corner_pair = "$pair"
    set corner_leak = "$leak"
    set corner_supply = "$supply"
  else
    set nominal_offset = "$&offset"
    set nominal_bit = "$resolved"
    set nominal_headroom = "$headroom"
  end
  let condition = condition + 1
end

let flip_pct = 100 * ($corner_bit ne $nominal_bit)
let one_pct = 100 * $corner_bit
let vout_v = $corner_out
let vds_min_mv = 1000 * $corner_headroom
let vds_min_nominal_mv = 1000 * $nominal_headroom
let pair_pa = 1e12 * $corner_pair
let gmin_pa = 1e12 * $corner_leak
let gmin_ratio = $corner_pair / $corner_leak
let gain = $corner_gain
let offset_mv = 1000 * $corner_offset
let offset_nominal_mv = 1000 * $nominal_offset
let shift_mv = 1000 * ($corner_offset - $nominal_offset)
echo "flip_pct = $&flip_pct"
echo "one_pct = $&one_pct"
echo "vout_v = $&vout_v"
echo "vds_min_mv = $&vds_min_mv"
echo "vds_min_nominal_mv = $&vds_min_nominal_mv"
echo "pair_pa = $&pair_pa"
echo "gmin_pa = $&gmin_pa"
echo "gmin_ratio = $&gmin_ratio"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "offset_nominal_mv = $&offset_nominal_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
