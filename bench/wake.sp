bobkey wake: one row from a long sleep, read every 1 ms to 20 ms once it has settled
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* EN at 2 us, then a read of row 15 every 1 ms once the row has settled
* Each read is two CLK cycles: the first with RE high starts the read, the second with RE low returns the
* bitlines to precharge and clocks Q into the controller-side flops. CLK is still in between, so the step grows,
* and a breakpoint train holds the step to 1 ns around every read (bench/wake_steps.spice).
.param tedge=100p
.param tclk=20n
.param tgap=1m
.param reads=20
.param tstop={reads*tgap + 200n}
.csparam read_gap={tgap}
.csparam read_count={reads}
.csparam clock_period={tclk}
.csparam clock_edge={tedge}
.csparam controller_supply={vddd}

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* macro: periphery and the array row, the idle ports folded
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_wake

* controller side
* Ven_awake holds EN high for the operating point only. Switching it with alter rather than alterparam
* avoids a reset, which would parse and expand the whole netlist again.
Ven_awake en_s en_wake 0
Ven en_wake 0 PWL(0 0 2u 0 {2u + tedge} {vddd})
* Two pulse trains in series make the pair of CLK cycles of every read. They start with no swing, and the
* control section gives them and RE their swing between two reads once the row has settled.
Vclk_read clk_s clk_second PULSE(0 0 {tgap} {tedge} {tedge} {tclk/2 - tedge} {tgap})
Vclk_capture clk_second 0 PULSE(0 0 {tgap + tclk} {tedge} {tedge} {tclk/2 - tedge} {tgap})
Vre re_s 0 PULSE(0 0 {tgap - tclk/2} {tedge} {tedge} {tclk - tedge} {tgap})
Vra0 ra0_s 0 {vddd}
Vra1 ra1_s 0 {vddd}
Vra2 ra2_s 0 {vddd}
Vra3 ra3_s 0 {vddd}
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

.include $ROOT/bench/wake_steps.spice

* ngspice merges breakpoints closer together than minbreak. On a resume it resets minbreak to 5e-5 of the
* largest step, 2.5 ns here, which merges the clock's 100 ps edges and thins the train of every read after the
* first, so it is set here to the 1 fs that the first run uses. Gear integration keeps the picoamp chain
* outputs within the rails over the wake's long steps, as in the macro bench.
.option klu minbreak=1e-15 method=gear
.tran 50u {tstop}

.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale

* Where the chains defeat the stepping methods, ngspice falls back to a pseudo-transient operating point.
* Its default 10 us is far too short for picoamp nodes, so it runs 300 ms (the slowest chain takes about
* 40 ms at ss_1v40_0c). Its step is also its maximum step, so it is a long 1 ms, and the truncation error
* still shortens the step wherever a chain moves.
optran 0 1 1 1m 300m 0

* DC-resolved cell outputs, macro awake
alter ven_awake dc = $&controller_supply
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

* From sleep. The run pauses 100 us before every read slot while the reads are off, two of the longest
* steps, so that the pause always lands ahead of the slot's first edge. It turns the reads on once
* every cell output stands on its DC side, or for the window's last read so that a miss still prints the
* window's end. It then pauses 100 ns after each read starts, well after its capture edge, and stops at the
* first read whose taken row is right. The pauses are round times because stop takes its time through a
* substitution that keeps six digits. bench/readout.py finds that read again in what was written, or prints
* the window's end.
alter ven_awake dc = 0
save en clk vdda xio.taken0 xio.taken1 xio.taken2 xio.taken3 xio.taken4 xio.taken5 xio.taken6 xio.taken7
+ xio.taken8 xio.taken9 xio.taken10 xio.taken11 xio.taken12 xio.taken13 xio.taken14 xio.taken15
+ xarray.xcell_15_0.n4 xarray.xcell_15_1.n4 xarray.xcell_15_2.n4 xarray.xcell_15_3.n4 xarray.xcell_15_4.n4 xarray.xcell_15_5.n4 xarray.xcell_15_6.n4 xarray.xcell_15_7.n4
+ xarray.xcell_15_8.n4 xarray.xcell_15_9.n4 xarray.xcell_15_10.n4 xarray.xcell_15_11.n4 xarray.xcell_15_12.n4 xarray.xcell_15_13.n4 xarray.xcell_15_14.n4 xarray.xcell_15_15.n4
let read = 1
let reading = 0
let pause = read * read_gap - 100e-6
stop when time > $&pause
run
let searching = 1
while searching = 1
  let last = length(time) - 1
  if reading = 0
    let settled = v(vdda)[last] / 2
    let crossed = 1
    if (v(xarray.xcell_15_0.n4)[last] gt settled) ne $expect0
      let crossed = 0
    end
    if (v(xarray.xcell_15_1.n4)[last] gt settled) ne $expect1
      let crossed = 0
    end
    if (v(xarray.xcell_15_2.n4)[last] gt settled) ne $expect2
      let crossed = 0
    end
    if (v(xarray.xcell_15_3.n4)[last] gt settled) ne $expect3
      let crossed = 0
    end
    if (v(xarray.xcell_15_4.n4)[last] gt settled) ne $expect4
      let crossed = 0
    end
    if (v(xarray.xcell_15_5.n4)[last] gt settled) ne $expect5
      let crossed = 0
    end
    if (v(xarray.xcell_15_6.n4)[last] gt settled) ne $expect6
      let crossed = 0
    end
    if (v(xarray.xcell_15_7.n4)[last] gt settled) ne $expect7
      let crossed = 0
    end
    if (v(xarray.xcell_15_8.n4)[last] gt settled) ne $expect8
      let crossed = 0
    end
    if (v(xarray.xcell_15_9.n4)[last] gt settled) ne $expect9
      let crossed = 0
    end
    if (v(xarray.xcell_15_10.n4)[last] gt settled) ne $expect10
      let crossed = 0
    end
    if (v(xarray.xcell_15_11.n4)[last] gt settled) ne $expect11
      let crossed = 0
    end
    if (v(xarray.xcell_15_12.n4)[last] gt settled) ne $expect12
      let crossed = 0
    end
    if (v(xarray.xcell_15_13.n4)[last] gt settled) ne $expect13
      let crossed = 0
    end
    if (v(xarray.xcell_15_14.n4)[last] gt settled) ne $expect14
      let crossed = 0
    end
    if (v(xarray.xcell_15_15.n4)[last] gt settled) ne $expect15
      let crossed = 0
    end
    if crossed = 1 or read ge read_count
      let reading = 1
      let high = clock_period / 2 - clock_edge
      let enabled = clock_period - clock_edge
      let capture = read_gap + clock_period
      let enable = read_gap - clock_period / 2
      alter @vclk_read[pulse] = [ 0 $&controller_supply $&read_gap $&clock_edge $&clock_edge $&high $&read_gap ]
      alter @vclk_capture[pulse] = [ 0 $&controller_supply $&capture $&clock_edge $&clock_edge $&high $&read_gap ]
      alter @vre[pulse] = [ 0 $&controller_supply $&enable $&clock_edge $&clock_edge $&enabled $&read_gap ]
      let pause = read * read_gap + 100e-9
    else
      let read = read + 1
      let pause = read * read_gap - 100e-6
    end
  else
    let half = controller_supply / 2
    let wrong = 0
    if (v(xio.taken0)[last] gt half) ne $expect0
      let wrong = wrong + 1
    end
    if (v(xio.taken1)[last] gt half) ne $expect1
      let wrong = wrong + 1
    end
    if (v(xio.taken2)[last] gt half) ne $expect2
      let wrong = wrong + 1
    end
    if (v(xio.taken3)[last] gt half) ne $expect3
      let wrong = wrong + 1
    end
    if (v(xio.taken4)[last] gt half) ne $expect4
      let wrong = wrong + 1
    end
    if (v(xio.taken5)[last] gt half) ne $expect5
      let wrong = wrong + 1
    end
    if (v(xio.taken6)[last] gt half) ne $expect6
      let wrong = wrong + 1
    end
    if (v(xio.taken7)[last] gt half) ne $expect7
      let wrong = wrong + 1
    end
    if (v(xio.taken8)[last] gt half) ne $expect8
      let wrong = wrong + 1
    end
    if (v(xio.taken9)[last] gt half) ne $expect9
      let wrong = wrong + 1
    end
    if (v(xio.taken10)[last] gt half) ne $expect10
      let wrong = wrong + 1
    end
    if (v(xio.taken11)[last] gt half) ne $expect11
      let wrong = wrong + 1
    end
    if (v(xio.taken12)[last] gt half) ne $expect12
      let wrong = wrong + 1
    end
    if (v(xio.taken13)[last] gt half) ne $expect13
      let wrong = wrong + 1
    end
    if (v(xio.taken14)[last] gt half) ne $expect14
      let wrong = wrong + 1
    end
    if (v(xio.taken15)[last] gt half) ne $expect15
      let wrong = wrong + 1
    end
    if wrong = 0 or read ge read_count
      let searching = 0
    else
      let read = read + 1
      let pause = read * read_gap + 100e-9
    end
  end
  if searching = 1
    delete all
    stop when time > $&pause
    resume
  end
end
wrdata tran.txt v(en) v(clk) v(vdda) v(xio.taken0) v(xio.taken1) v(xio.taken2) v(xio.taken3) v(xio.taken4) v(xio.taken5) v(xio.taken6) v(xio.taken7)
+ v(xio.taken8) v(xio.taken9) v(xio.taken10) v(xio.taken11) v(xio.taken12) v(xio.taken13) v(xio.taken14) v(xio.taken15)
+ v(xarray.xcell_15_0.n4) v(xarray.xcell_15_1.n4) v(xarray.xcell_15_2.n4) v(xarray.xcell_15_3.n4) v(xarray.xcell_15_4.n4) v(xarray.xcell_15_5.n4) v(xarray.xcell_15_6.n4) v(xarray.xcell_15_7.n4)
+ v(xarray.xcell_15_8.n4) v(xarray.xcell_15_9.n4) v(xarray.xcell_15_10.n4) v(xarray.xcell_15_11.n4) v(xarray.xcell_15_12.n4) v(xarray.xcell_15_13.n4) v(xarray.xcell_15_14.n4) v(xarray.xcell_15_15.n4)
rusage all
.endc
.end
