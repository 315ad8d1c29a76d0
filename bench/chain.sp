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
* The probe range runs well past the generator's own current and lets the first node leave its diode
* curve if it must.
* The probe is set in picoamps, because ngspice ends a DC sweep only once it passes its stop value by
* about 0.2 pA, far beyond a sweep a few femtoamps wide at ss_1v40_0c. The swept control steps finely
* from -1 to 1 and five times coarser below -1, so one sweep can start well below the crossing and
* still take its fine steps only through it.
Vcentre centre 0 0
Vwidth width 0 0
Vprobe probe 0 0
Bprobe 0 injected I = 1p * (v(centre) + v(width) * (v(probe) + 4 * min(v(probe) + 1, 0)))
Vinjected injected xcell.n0 0

.control
set num_threads=1

* Vectors made before the first analysis live in the constant plot, which every later plot sees, so
* they carry the figures from one analysis to the next.
let condition = 0
let supply = 0
let node = 0
let out = 0
let pair = 0
let leak = 0
let headroom = 0
let resolved = 0
let half = 0
let count = 0
let level = 0
let middle = 0
let low_current = 0
let low_n0 = 0
let low_n4 = 0
let high_current = 0
let high_n0 = 0
let high_n4 = 0
let slope = 0
let span = 0
let attempt = 0
let width = 0
let offset = 0
let gain = 0
let first = 0
let share = 0
let port_vth = 0

while condition lt 2
  if condition = 1
    option temp=27
    alter Vdda dc = 1.8
    alter Vnw dc = 1.8
    alter Vbl dc = 1.8
  end

  * operating point with no probe current
  alter Vcentre dc = 0
  alter Vwidth dc = 0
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

  * The output is judged by the read port's own NMOS at this corner: a 0 must sit below half its
  * threshold and a 1 above the midpoint of threshold and rail. A 0 can rest a few hundred mV up on the
  * PMOS's gate-induced drain leakage at 0 C, so a fixed share of the rail is no test.
  let port_vth = @m.xcell.xport.xmg.msky130_fd_pr__nfet_01v8[vth]
  if port_vth le 0 or port_vth ge supply
    echo "chain: no usable threshold for the read port"
    quit 1
  end
  if out gt port_vth / 2 and out lt (supply + port_vth) / 2
    echo "chain: the output is not clearly a 0 or a 1 to the read port"
    quit 1
  end
  let half = supply / 2

  * The output rises with the probe current, so the crossing lies between zero and the end of the
  * probe range on the side that takes the output across mid-rail.
  if resolved
    let high_current = 0
    let high_n0 = node
    let high_n4 = out
    let middle = -50e12 * pair
  else
    let low_current = 0
    let low_n0 = node
    let low_n4 = out
    let middle = 3e12 * pair
  end
  set current = "$&middle"
  alter Vcentre dc = $current
  op
  let level = v(xcell.n4)
  let first = v(xcell.n0)
  if (level gt half) eq resolved
    echo "chain: output never crosses mid-rail over the probe range"
    quit 1
  end
  if (first lt node) ne resolved
    echo "chain: the operating point at the end of the probe range moved the first node the wrong way"
    quit 1
  end
  if resolved
    let low_current = $current
    let low_n0 = first
    let low_n4 = level
  else
    let high_current = $current
    let high_n0 = first
    let high_n4 = level
  end

  * Bisection on the crossing, down to 0.2 mV on the first node. Close to the crossing an operating
  * point can fall back to a transient one, which is far too short for these picoamp nodes and leaves
  * the first node outside the bracket. Such a point is dropped and the next one is taken off centre.
  let count = 0
  let share = 0.5
  let slope = 0
  while count lt 40 and abs(high_n0 - low_n0) ge 2e-4
    let middle = low_current + share * (high_current - low_current)
    set current = "$&middle"
    alter Vcentre dc = $current
    op
    let level = v(xcell.n4)
    let first = v(xcell.n0)
    if first le low_n0 or first ge high_n0
      if share eq 0.5
        let share = 0.3
      else
        let share = 1 - share
      end
    else
      let share = 0.5
      if level gt half
        let high_current = $current
        let high_n0 = first
        let high_n4 = level
      else
        let low_current = $current
        let low_n0 = first
        let low_n4 = level
      end
      if slope eq 0 and abs(high_n0 - low_n0) lt 2e-3
        let slope = (high_n0 - low_n0) / (high_current - low_current)
      end
    end
    let count = count + 1
  end
  if abs(high_n0 - low_n0) ge 2e-4 or slope le 0
    echo "chain: the bisection missed the crossing"
    quit 1
  end

  * One sweep through the crossing gives the trip point and the first stage's gain along a single
  * solution path. It starts 6 mV of first node below the crossing, where the chain has one operating
  * point, and takes 40 uV steps from 1 mV below to 1 mV above; the fine part is doubled if n1 does
  * not reach 20 mV either side of the crossing.
  let span = 1e-3
  let attempt = 0
  while attempt lt 2
    let middle = (low_current + high_current) / 2
    set current = "$&middle"
    alter Vcentre dc = $current
    let width = span / slope
    alter Vwidth dc = $&width
    dc Vprobe -2 1 0.04
    let crossing = 1e9
    let trip = 1e9
    let stage_at = 1e9
    let stage_high = 1e9
    let stage_low = 1e9
    meas dc crossing find i(vinjected) when v(xcell.n4)=$&half
    meas dc trip find v(xcell.n0) when v(xcell.n4)=$&half
    meas dc stage_at find v(xcell.n1) when v(xcell.n4)=$&half
    if crossing gt 1e8 or trip gt 1e8 or stage_at gt 1e8
      echo "chain: the fine sweep missed the crossing"
      quit 1
    end
    let above = stage_at + 0.02
    let below = stage_at - 0.02
    meas dc stage_high find v(xcell.n0) when v(xcell.n1)=$&above
    meas dc stage_low find v(xcell.n0) when v(xcell.n1)=$&below
    if stage_high lt 1e8 and stage_low lt 1e8
      let attempt = 2
    else
      let span = 2 * span
      let attempt = attempt + 1
    end
  end
  if stage_high gt 1e8 or stage_low gt 1e8
    echo "chain: the first stage's gain could not be measured"
    quit 1
  end
  let offset = node - trip
  let gain = 0.04 / abs(stage_low - stage_high)

  * the offset's sign must agree with the bit that the operating point resolved
  if abs(offset) gt 1e-4
    if (offset gt 0) ne resolved
      echo "chain: offset sign disagrees with the resolved bit"
      quit 1
    end
  end

  if condition = 0
    set corner_offset = "$&offset"
    set corner_gain = "$&gain"
    set corner_bit = "$&resolved"
    set corner_out = "$&out"
    set corner_headroom = "$&headroom"
    set corner_pair = "$&pair"
    set corner_leak = "$&leak"
    set corner_vth = "$&port_vth"
  else
    set nominal_offset = "$&offset"
    set nominal_bit = "$&resolved"
    set nominal_headroom = "$&headroom"
  end
  let condition = condition + 1
end

let flip_pct = 100 * ($corner_bit ne $nominal_bit)
let one_pct = 100 * $corner_bit
let vout_v = $corner_out
let port_vth_v = $corner_vth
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
echo "port_vth_v = $&port_vth_v"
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
