bobkey wake: one row from a long sleep, read every 100 us
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* EN at 2 us, a single read of row 15 every 100 us, run on well past the 10 ms limit
.param tedge=100p
.param tgap=100u
.param tstop=50m

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* macro: periphery and the reduced array, row 15 as cells
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_row

* controller side: RE high and RA at 15 throughout
.param en0=0
Ven en_s 0 PWL(0 {en0*vddd} 2u {en0*vddd} {2u + tedge} {vddd})
Vclk clk_s 0 PULSE(0 {vddd} {tgap} {tedge} {tedge} {10n - tedge} {tgap})
Vre re_s 0 {vddd}
Vra0 ra0_s 0 {vddd}
Vra1 ra1_s 0 {vddd}
Vra2 ra2_s 0 {vddd}
Vra3 ra3_s 0 {vddd}
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

.tran 10u {tstop}

.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale

* Where the chains defeat the stepping methods, ngspice falls back to a pseudo-transient operating point.
* Its default 10 us is far too short for picoamp nodes, so it runs 300 ms (the slowest chain takes about
* 40 ms at ss_1v40_0c).
optran 0 0 0 50u 300m 0

* DC-resolved cell outputs, macro awake
alterparam en0=1
reset
op
write dc.raw
let half = v(vdda) / 2
let expect = v(xarray.xcell_15_0.n4) gt half
set expect0 = "$&expect"
let expect = v(xarray.xcell_15_1.n4) gt half
set expect1 = "$&expect"
let expect = v(xarray.xcell_15_2.n4) gt half
set expect2 = "$&expect"
let expect = v(xarray.xcell_15_3.n4) gt half
set expect3 = "$&expect"
let expect = v(xarray.xcell_15_4.n4) gt half
set expect4 = "$&expect"
let expect = v(xarray.xcell_15_5.n4) gt half
set expect5 = "$&expect"
let expect = v(xarray.xcell_15_6.n4) gt half
set expect6 = "$&expect"
let expect = v(xarray.xcell_15_7.n4) gt half
set expect7 = "$&expect"
let expect = v(xarray.xcell_15_8.n4) gt half
set expect8 = "$&expect"
let expect = v(xarray.xcell_15_9.n4) gt half
set expect9 = "$&expect"
let expect = v(xarray.xcell_15_10.n4) gt half
set expect10 = "$&expect"
let expect = v(xarray.xcell_15_11.n4) gt half
set expect11 = "$&expect"
let expect = v(xarray.xcell_15_12.n4) gt half
set expect12 = "$&expect"
let expect = v(xarray.xcell_15_13.n4) gt half
set expect13 = "$&expect"
let expect = v(xarray.xcell_15_14.n4) gt half
set expect14 = "$&expect"
let expect = v(xarray.xcell_15_15.n4) gt half
set expect15 = "$&expect"
destroy all

* From sleep, a read every 100 us. The run stops halfway to the next read once a row equals the DC-resolved
* one, because simulating the whole 50 ms at every corner would take hours. bench/readout.py then finds that read
* in what was written.
alterparam en0=0
reset
save en clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda
+ xarray.xcell_15_0.n4 xarray.xcell_15_1.n4 xarray.xcell_15_2.n4 xarray.xcell_15_3.n4 xarray.xcell_15_4.n4 xarray.xcell_15_5.n4 xarray.xcell_15_6.n4 xarray.xcell_15_7.n4 xarray.xcell_15_8.n4 xarray.xcell_15_9.n4 xarray.xcell_15_10.n4 xarray.xcell_15_11.n4 xarray.xcell_15_12.n4 xarray.xcell_15_13.n4 xarray.xcell_15_14.n4 xarray.xcell_15_15.n4
let read = 1
let searching = 1
stop when time > 150u
run
while searching = 1
  let last = length(time) - 1
  let half = v(vdda)[last] / 2
  let wrong = 0
  if (v(q0)[last] gt half) ne $expect0
    let wrong = wrong + 1
  end
  if (v(q1)[last] gt half) ne $expect1
    let wrong = wrong + 1
  end
  if (v(q2)[last] gt half) ne $expect2
    let wrong = wrong + 1
  end
  if (v(q3)[last] gt half) ne $expect3
    let wrong = wrong + 1
  end
  if (v(q4)[last] gt half) ne $expect4
    let wrong = wrong + 1
  end
  if (v(q5)[last] gt half) ne $expect5
    let wrong = wrong + 1
  end
  if (v(q6)[last] gt half) ne $expect6
    let wrong = wrong + 1
  end
  if (v(q7)[last] gt half) ne $expect7
    let wrong = wrong + 1
  end
  if (v(q8)[last] gt half) ne $expect8
    let wrong = wrong + 1
  end
  if (v(q9)[last] gt half) ne $expect9
    let wrong = wrong + 1
  end
  if (v(q10)[last] gt half) ne $expect10
    let wrong = wrong + 1
  end
  if (v(q11)[last] gt half) ne $expect11
    let wrong = wrong + 1
  end
  if (v(q12)[last] gt half) ne $expect12
    let wrong = wrong + 1
  end
  if (v(q13)[last] gt half) ne $expect13
    let wrong = wrong + 1
  end
  if (v(q14)[last] gt half) ne $expect14
    let wrong = wrong + 1
  end
  if (v(q15)[last] gt half) ne $expect15
    let wrong = wrong + 1
  end
  let read = read + 1
  if wrong = 0
    let searching = 0
  end
  if read gt 499
    let searching = 0
  end
  if searching = 1
    let next = read * 100u + 50u
    delete all
    stop when time > $&next
    resume
  end
end
wrdata tran.txt v(en) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdda)
+ v(xarray.xcell_15_0.n4) v(xarray.xcell_15_1.n4) v(xarray.xcell_15_2.n4) v(xarray.xcell_15_3.n4) v(xarray.xcell_15_4.n4) v(xarray.xcell_15_5.n4) v(xarray.xcell_15_6.n4) v(xarray.xcell_15_7.n4)
+ v(xarray.xcell_15_8.n4) v(xarray.xcell_15_9.n4) v(xarray.xcell_15_10.n4) v(xarray.xcell_15_11.n4) v(xarray.xcell_15_12.n4) v(xarray.xcell_15_13.n4) v(xarray.xcell_15_14.n4) v(xarray.xcell_15_15.n4)
.endc
.end
