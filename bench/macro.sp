bobkey macro: the read controller's clock, enable, read enable and address wake the macro and read every row once
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* The controller's clk, en, re and ra come from its RTL, run in Icarus by bench/ctrl_stimulus.sv with raw
* high: a clock that is slow through the wake and 50 MHz from one cycle before the first read, EN raised on
* the first edge, four slow cycles of 20 ms of wake and rows 0 to 15 read back to back. The 80 ms wait is what
* ss_1v40_0c needs (the slowest cell measured there reached its side of mid-rail 37.7 ms after EN), within
* the 83.9 ms that the 22-bit wake counter gives at 50 MHz. That file also sets tstart, tslow, wake and tclk,
* and tfirst and tlast, the rising CLK edges of the first and the last read in the controller's run.
* A cell still on the wrong side of mid-rail when its row is read shows in unsettled_reads, which tells a
* slow wake from a misread.
.include $ROOT/build/ctrl/macro_stimulus.spice
* The run ends 8 ns after the edge that takes the last read's row, past the 5 ns at which the readout samples
* the flops.
.param tstop={tlast + tclk + 8n}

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

* controller side: the controller's sources, included above, into kit buffers on VDDD
* Ven_awake holds EN high for the operating point only. Switching it with alter rather than alterparam
* avoids a reset, which would parse and expand the whole netlist again.
.csparam controller_supply={vddd}
Ven_awake en_s en_c 0
Rclk clk_s 0 100k
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

* read window step limit
* ngspice has no maximum step for part of a run, so three trains put a breakpoint every tlimit from each read's
* rising CLK to 11 ns after it, where the read and the latch decide and the bitlines start to restore. After a
* breakpoint ngspice takes a tenth of the gap to the next one and then lets the step grow, and with the source
* edges' own breakpoints among them no step there was longer than 0.533 ns in the 20 macro runs of
* each of the clean-clone CI runs of commits 263d88b and 4a9eef0. With no trains two stand-in bits read wrong at ss_1v40_0c sample 1; the trains at 1 ns give
* the same bits and VDDA drop as at 0.5 ns over the runs listed in doc/failures.rst, with the 1 ms wake step
* below, in 8 to 18% fewer Newton iterations.
.param tlimit=1n
Vstep0 step0 0 PULSE(0 1 {tfirst} {tlimit} {tlimit} {tlimit} {tclk})
Vstep1 step1 0 PULSE(0 1 {tfirst + 4*tlimit} {tlimit} {tlimit} {tlimit} {tclk})
Vstep2 step2 0 PULSE(0 1 {tfirst + 8*tlimit} {tlimit} {tlimit} {tlimit} {tclk})
Rstep0 step0 0 1meg
Rstep1 step1 0 1meg
Rstep2 step2 0 1meg

* The stop time needs more digits than a control line carries, so the transient is a card. Its 1 ms step is
* also its longest through the wake, where ngspice would otherwise hold it to the 100 us of a shorter
* printing step. The chains then settle in about 370 steps, and at tt_1v80_27c sample 6 the near-balanced cell
* of row 14, column 15 reaches the 1.76 V that a transient started from its operating point holds, where the
* 800 shorter steps had left it at 0.31 V (doc/failures.rst).
* Gear integration, because with the trapezoidal rule and the wake's long steps a falling chain output
* rang to -0.27 V and then to 2.35 V when the step shrank for the reads, and was read as a 1.
.option klu method=gear
.tran 1m {tstop}

.control
set num_threads=1
set filetype=ascii
set wr_vecnames
set wr_singlescale

* Where the chains defeat the stepping methods, ngspice falls back to a pseudo-transient operating point.
* Its default 10 us is far too short for picoamp nodes, so it runs 300 ms (the slowest chain took about
* 40 ms at ss_1v40_0c). Its step is also its maximum step. At 50 us that made at least 6000 steps, so it is
* 1 ms, and the truncation error still shortens the step wherever a chain moves.
optran 0 1 1 1m 300m 0

* DC-resolved cell outputs, macro awake
alter ven_awake dc = $&controller_supply
op
write dc.raw
destroy all

* from sleep: wake, then read
alter ven_awake dc = 0
save en clk re ra0 ra1 ra2 ra3 vdda xio.taken0 xio.taken1 xio.taken2 xio.taken3 xio.taken4 xio.taken5 xio.taken6 xio.taken7
+ xio.taken8 xio.taken9 xio.taken10 xio.taken11 xio.taken12 xio.taken13 xio.taken14 xio.taken15
+ xarray.xcell_15_0.n4 xarray.xcell_15_1.n4 xarray.xcell_15_2.n4 xarray.xcell_15_3.n4 xarray.xcell_15_4.n4 xarray.xcell_15_5.n4 xarray.xcell_15_6.n4 xarray.xcell_15_7.n4
+ xarray.xcell_15_8.n4 xarray.xcell_15_9.n4 xarray.xcell_15_10.n4 xarray.xcell_15_11.n4 xarray.xcell_15_12.n4 xarray.xcell_15_13.n4 xarray.xcell_15_14.n4 xarray.xcell_15_15.n4
+ xarray.xcell_0_15.n4 xarray.xcell_1_15.n4 xarray.xcell_2_15.n4 xarray.xcell_3_15.n4 xarray.xcell_4_15.n4 xarray.xcell_5_15.n4 xarray.xcell_6_15.n4 xarray.xcell_7_15.n4
+ xarray.xcell_8_15.n4 xarray.xcell_9_15.n4 xarray.xcell_10_15.n4 xarray.xcell_11_15.n4 xarray.xcell_12_15.n4 xarray.xcell_13_15.n4 xarray.xcell_14_15.n4
run
rusage all
wrdata tran.txt v(en) v(clk) v(re) v(ra0) v(ra1) v(ra2) v(ra3) v(vdda) v(xio.taken0) v(xio.taken1) v(xio.taken2) v(xio.taken3) v(xio.taken4) v(xio.taken5) v(xio.taken6) v(xio.taken7)
+ v(xio.taken8) v(xio.taken9) v(xio.taken10) v(xio.taken11) v(xio.taken12) v(xio.taken13) v(xio.taken14) v(xio.taken15)
+ v(xarray.xcell_15_0.n4) v(xarray.xcell_15_1.n4) v(xarray.xcell_15_2.n4) v(xarray.xcell_15_3.n4) v(xarray.xcell_15_4.n4) v(xarray.xcell_15_5.n4) v(xarray.xcell_15_6.n4) v(xarray.xcell_15_7.n4)
+ v(xarray.xcell_15_8.n4) v(xarray.xcell_15_9.n4) v(xarray.xcell_15_10.n4) v(xarray.xcell_15_11.n4) v(xarray.xcell_15_12.n4) v(xarray.xcell_15_13.n4) v(xarray.xcell_15_14.n4) v(xarray.xcell_15_15.n4)
+ v(xarray.xcell_0_15.n4) v(xarray.xcell_1_15.n4) v(xarray.xcell_2_15.n4) v(xarray.xcell_3_15.n4) v(xarray.xcell_4_15.n4) v(xarray.xcell_5_15.n4) v(xarray.xcell_6_15.n4) v(xarray.xcell_7_15.n4)
+ v(xarray.xcell_8_15.n4) v(xarray.xcell_9_15.n4) v(xarray.xcell_10_15.n4) v(xarray.xcell_11_15.n4) v(xarray.xcell_12_15.n4) v(xarray.xcell_13_15.n4) v(xarray.xcell_14_15.n4)
.endc
.end
