bobkey macro: wake, then read every row once
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* wake wait with CLK still, long enough for the slowest chain at ss_1v40_0c, then 16 reads at 50 MHz
.param twake=100m
.param tclk=20n
.param tedge=100p
.param tread={twake}
.param tstop={tread + 17*tclk + 2n}

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* macro: periphery and the reduced array, row 15 and column 15 as cells
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_cross

* controller side: sources into kit buffers on VDDD
* en0 = 1 holds EN high from the start, for the operating point
.param en0=0
Ven en_s 0 PWL(0 {en0*vddd} 2u {en0*vddd} {2u + tedge} {vddd})
Vclk clk_s 0 PULSE(0 {vddd} {tread} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vre re_s 0 PWL(0 0 {tread - tclk/2} 0 {tread - tclk/2 + tedge} {vddd})
* RA counts one row per read: bit k toggles every 2^k reads, on the falling CLK
Vra0 ra0_s 0 PULSE(0 {vddd} {tread - tclk/2 + 1*tclk} {tedge} {tedge} {1*tclk - tedge} {2*tclk})
Vra1 ra1_s 0 PULSE(0 {vddd} {tread - tclk/2 + 2*tclk} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
Vra2 ra2_s 0 PULSE(0 {vddd} {tread - tclk/2 + 4*tclk} {tedge} {tedge} {4*tclk - tedge} {8*tclk})
Vra3 ra3_s 0 PULSE(0 {vddd} {tread - tclk/2 + 8*tclk} {tedge} {tedge} {8*tclk - tedge} {16*tclk})
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

* Time step in the read window. This pulse train was meant to place a breakpoint every 50 ps from one cycle
* before the first read, but with zero pulse width ngspice places none after its first edge, so the reads run on
* ngspice's own step control (0.25 ns on average, up to 4.6 ns). It is kept as it is until the window gets a real
* step limit, because removing it moves the sign-off figures; signoff/pending lists it.
Vstep step 0 PULSE(0 1 {tread - tclk} 25p 25p 0 50p)
Rstep step 0 1meg

* the stop time needs more digits than a control line carries, so the transient is a card
.tran 50u {tstop}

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
destroy all

* from sleep: wake, then read
alterparam en0=0
reset
save en clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda
run
wrdata tran.txt v(en) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdda)
.endc
.end
