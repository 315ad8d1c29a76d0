read cycle of one row, 20 back-to-back reads at 50 MHz (written by bench/gen_read.py)
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* macro: periphery and an array of read ports holding known data
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_data

* controller side, awake from the start
VEN en_s 0 {vddd}
VCLK clk_s 0 pulse(0 {vddd} 10n 0.1n 0.1n 9.9n 20n)
VRE re_s 0 pwl(0 0 20.0n 0 20.10n {vddd})
VRA0 ra0_s 0 pwl(0 {0} 40.0n {0} 40.10n {vddd} 60.0n {vddd} 60.10n {0} 80.0n {0} 80.10n {vddd} 100.0n {vddd} 100.10n {0} 120.0n {0} 120.10n {vddd} 140.0n {vddd} 140.10n {0} 160.0n {0} 160.10n {vddd} 180.0n {vddd} 180.10n {0} 200.0n {0} 200.10n {vddd} 220.0n {vddd} 220.10n {0} 240.0n {0} 240.10n {vddd} 260.0n {vddd} 260.10n {0} 280.0n {0} 280.10n {vddd} 300.0n {vddd} 300.10n {0} 320.0n {0} 320.10n {vddd} 360.0n {vddd} 360.10n {0} 380.0n {0} 380.10n {vddd} 400.0n {vddd} 400.10n {0})
VRA1 ra1_s 0 pwl(0 {0} 60.0n {0} 60.10n {vddd} 100.0n {vddd} 100.10n {0} 140.0n {0} 140.10n {vddd} 180.0n {vddd} 180.10n {0} 220.0n {0} 220.10n {vddd} 260.0n {vddd} 260.10n {0} 300.0n {0} 300.10n {vddd} 340.0n {vddd} 340.10n {0} 360.0n {0} 360.10n {vddd} 380.0n {vddd} 380.10n {0} 400.0n {0} 400.10n {vddd})
VRA2 ra2_s 0 pwl(0 {0} 100.0n {0} 100.10n {vddd} 180.0n {vddd} 180.10n {0} 260.0n {0} 260.10n {vddd})
VRA3 ra3_s 0 pwl(0 {0} 180.0n {0} 180.10n {vddd} 340.0n {vddd} 340.10n {0} 380.0n {0} 380.10n {vddd})
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

.save v(clk) v(vddd) v(xperiph.wle) v(xperiph.pch_b) v(xperiph.sae) v(xperiph.done) v(xperiph.ref) v(xperiph.vddp) v(wl14) v(wl13) v(bl0) v(bl6) v(xperiph.xrefcol.rbl) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)


.control
set num_threads=1
tran 0.1n 430n

* every figure starts invalid, so a failed meas is caught
let failed = 0
let half_vddd = v(vddd)[0] / 2
let tclk = -1
let tclk_previous = -1
meas tran tclk when v(clk)=$&half_vddd rise=21
meas tran tclk_previous when v(clk)=$&half_vddd rise=20
let failed = failed + (tclk lt 0) + (tclk_previous lt 0)
let half = v(xperiph.vddp)[0] / 2

let tpch_fall = -1
let tpch_rise = -1
let twl = -1
let tdone = -1
let tsae = -1
let tq = -1
let tq_previous = -1
meas tran tpch_fall when v(xperiph.pch_b)=$&half fall=1 td=$&tclk
meas tran tpch_rise when v(xperiph.pch_b)=$&half rise=1 td=$&tclk
meas tran twl when v(wl14)=$&half rise=1 td=$&tclk
meas tran tdone when v(xperiph.done)=$&half rise=1 td=$&tclk
meas tran tsae when v(xperiph.sae)=$&half rise=1 td=$&tclk
meas tran tq when v(q0)=$&half fall=1 td=$&tclk
meas tran tq_previous when v(q0)=$&half rise=1 td=$&tclk_previous
let failed = failed + (tpch_fall lt 0) + (tpch_rise lt tpch_fall) + (twl lt tpch_rise) + (tdone lt twl)
let failed = failed + (tsae lt tdone) + (tq lt tdone) + (tq_previous lt tclk_previous) + (tq_previous gt tclk)

* lines at SAE, and the precharge left undone when PCH_B rises
let bl0_sae = -1
let bl1_sae = -1
let ref_sae = -1
let vddp_sae = -1
meas tran bl0_sae find v(bl0) at=$&tsae
meas tran bl1_sae find v(bl6) at=$&tsae
meas tran ref_sae find v(xperiph.ref) at=$&tsae
meas tran vddp_sae find v(xperiph.vddp) at=$&tsae
let failed = failed + (bl0_sae lt 0) + (bl1_sae lt 0) + (ref_sae lt 0) + (vddp_sae lt 0)

let bl1_pre = -1
let ref_pre = -1
let rbl_pre = -1
let vddp_pre = -1
meas tran bl1_pre find v(bl6) at=$&tpch_rise
meas tran ref_pre find v(xperiph.ref) at=$&tpch_rise
meas tran rbl_pre find v(xperiph.xrefcol.rbl) at=$&tpch_rise
meas tran vddp_pre find v(xperiph.vddp) at=$&tpch_rise
let failed = failed + (bl1_pre lt 0) + (ref_pre lt 0) + (rbl_pre lt 0) + (vddp_pre lt 0)

* kick of SAE on the bitline read as 0 and on REF: each line's fall while SAE rises from 10% to 90%,
* less the fall that its own slope just before would give
let low_sae = v(xperiph.vddp)[0] / 10
let high_sae = v(xperiph.vddp)[0] * 0.9
let tsae_start = -1
let tsae_end = -1
* SAE buffers DONE, so at fast corners its 10% point comes before DONE's 50% point: search from the wordline
meas tran tsae_start when v(xperiph.sae)=$&low_sae rise=1 td=$&twl
meas tran tsae_end when v(xperiph.sae)=$&high_sae rise=1 td=$&twl
let failed = failed + (tsae_start lt twl) + (tsae_end lt tsae_start)
let tslope = tsae_start - 0.2n
let bl0_slope_start = -1
let bl0_kick_start = -1
let bl0_kick_end = -1
let ref_slope_start = -1
let ref_kick_start = -1
let ref_kick_end = -1
meas tran bl0_slope_start find v(bl0) at=$&tslope
meas tran bl0_kick_start find v(bl0) at=$&tsae_start
meas tran bl0_kick_end find v(bl0) at=$&tsae_end
meas tran ref_slope_start find v(xperiph.ref) at=$&tslope
meas tran ref_kick_start find v(xperiph.ref) at=$&tsae_start
meas tran ref_kick_end find v(xperiph.ref) at=$&tsae_end
let failed = failed + (bl0_slope_start lt 0) + (bl0_kick_start lt 0) + (bl0_kick_end lt 0)
let failed = failed + (ref_slope_start lt 0) + (ref_kick_start lt 0) + (ref_kick_end lt 0)

let bl1_low = -1
let vddp_low = -1
let tend = 430n
meas tran bl1_low min v(bl6) from=$&tclk to=$&tend
meas tran vddp_low min v(xperiph.vddp) from=30n to=$&tend
let failed = failed + (bl1_low lt 0) + (vddp_low lt 0)

if failed eq 0
  let read_ns = (tq - tclk) / 1n
  let read_rise_ns = (tq_previous - tclk_previous) / 1n
  let precharge_ns = (tpch_rise - tclk) / 1n
  let wordline_ns = (twl - tpch_rise) / 1n
  let done_ns = (tdone - twl) / 1n
  let sense_ns = (tq - tdone) / 1n
  let bl0_margin_mv = (bl0_sae - ref_sae) / 1m
  let bl1_margin_mv = (ref_sae - bl1_sae) / 1m
  let margin_ratio = bl0_margin_mv / bl1_margin_mv
  let bl1_swing_mv = (vddp_sae - bl1_low) / 1m
  let kick_share = (tsae_end - tsae_start) / 0.2n
  let bl0_kick_mv = (bl0_kick_start - bl0_kick_end - kick_share * (bl0_slope_start - bl0_kick_start)) / 1m
  let ref_kick_mv = (ref_kick_start - ref_kick_end - kick_share * (ref_slope_start - ref_kick_start)) / 1m
  let precharge_short_mv = (vddp_pre - min(bl1_pre, min(ref_pre, rbl_pre))) / 1m
  echo "read_ns = $&read_ns"
  echo "read_rise_ns = $&read_rise_ns"
  echo "precharge_ns = $&precharge_ns"
  echo "wordline_ns = $&wordline_ns"
  echo "done_ns = $&done_ns"
  echo "sense_ns = $&sense_ns"
  echo "bl0_sae_v = $&bl0_sae"
  echo "bl1_sae_v = $&bl1_sae"
  echo "ref_sae_v = $&ref_sae"
  echo "bl0_margin_mv = $&bl0_margin_mv"
  echo "bl1_margin_mv = $&bl1_margin_mv"
  echo "margin_ratio = $&margin_ratio"
  echo "bl1_swing_mv = $&bl1_swing_mv"
  echo "bl1_low_v = $&bl1_low"
  echo "bl0_kick_mv = $&bl0_kick_mv"
  echo "ref_kick_mv = $&ref_kick_mv"
  echo "precharge_short_mv = $&precharge_short_mv"
  echo "vddp_low_v = $&vddp_low"
else
  echo "read bench: $&failed measurements failed, no timing printed"
end

* Q of every column just before the next rising CLK
* linearize opens a new plot, so the threshold travels as a string
let half_q = vddp_low / 2
set half_q = "$&half_q"
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let step = time[1] - time[0]
let read_errors = 0
let checked = 0
let index = floor(49.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(69.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(89.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(109.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(129.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(149.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(169.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(189.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(209.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(229.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(249.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(269.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(289.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(309.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(329.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(349.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(369.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 0)
let checked = checked + 1
let index = floor(389.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(409.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1
let index = floor(429.8n / step + 0.5)
let read_errors = read_errors + ((v(q0)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q1)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q2)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q3)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q4)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q5)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q6)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q7)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q8)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q9)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q10)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q11)[index] gt $half_q) ne 0)
let checked = checked + 1
let read_errors = read_errors + ((v(q12)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q13)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q14)[index] gt $half_q) ne 1)
let checked = checked + 1
let read_errors = read_errors + ((v(q15)[index] gt $half_q) ne 1)
let checked = checked + 1

if checked eq 320
  echo "read_errors = $&read_errors"
else
  echo "read bench: Q checked only $&checked times, no read_errors printed"
end
.endc

.end
