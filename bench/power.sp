bobkey power: back-to-back reads at 50 MHz of a row that discharges every bitline
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* awake from the start, 10 reads to settle, then 20 measured
.param tclk=20n
.param tedge=100p
.param tfirst=1u
.param tstart={tfirst + 10*tclk}
.param tstop={tfirst + 30*tclk}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tclk={tclk}

* supplies; VNW shares the macro supply, so its current is counted
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* macro: periphery and read ports only, row 15 holding ones
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_ones

* controller side
Ven en_s 0 {vddd}
Vclk clk_s 0 PULSE(0 {vddd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vre re_s 0 {vddd}
Vra0 ra0_s 0 {vddd}
Vra1 ra1_s 0 {vddd}
Vra2 ra2_s 0 {vddd}
Vra3 ra3_s 0 {vddd}
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

.control
set num_threads=1
save i(vdd) bl0 bl7 bl15 q0
tran 0.2n $&tstop
meas tran charge integ i(vdd) from=$&tstart to=$&tstop
let iread_ua = -charge / (tstop - tstart) * 1e6
echo "iread_ua = $&iread_ua"

* lowest bitline voltage of each measured cycle; a failed meas leaves low at 99, which voids the figures
let cycle = 0
let deepest = 99
let shallowest = -99
let failed = 0
while cycle < 20
  let from = tstart + cycle * tclk
  let to = from + tclk
  let low = 99
  meas tran low min v(bl0) from=$&from to=$&to
  if low > 50
    let failed = 1
  end
  if low < deepest
    let deepest = low
  end
  if low > shallowest
    let shallowest = low
  end
  let cycle = cycle + 1
end
if failed = 0
  echo "bl_low_min_v = $&deepest"
  echo "bl_low_max_v = $&shallowest"
end
.endc
.end
