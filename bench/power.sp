bobkey power: back-to-back reads at 50 MHz of a row that discharges every bitline, with each block's share
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice

* awake from the start, 2 reads to settle, then 5 measured
.param tclk=20n
.param tedge=100p
.param tfirst=10n
.param tstart={tfirst + 2*tclk - 1n}
.param tstop={tfirst + 7*tclk - 1n}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tclk={tclk}

* macro supply; every branch below it has its own zero-volt source, so each block's share is measured
VDD vdd 0 {vdd}
Vheader vdd header_in 0
Vwell vdd vnw 0
Varray vdda_out vdda 0
Vleg vddp_leg vddp 0
Vtiming vddp vddp_timing 0
Vrowdec vddp vddp_rowdec 0
Vrefcol vddp vddp_refcol 0
Vprecharge vddp vddp_precharge 0
Vsense vddp vddp_sense 0
VDDD vddd 0 {vddd}

* macro: header and read path, read ports only with row 15 holding ones and the idle rows folded
Xheader header_in en vdda_out vddp_leg 0 bk_header
Xread vddp_timing vddp_rowdec vddp_refcol vddp_precharge vddp_sense 0 clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_readpath
Xarray vdda vnw 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_ones_folded

* The read sequencer's loop (precharge, replica bitline, DONE, replica latch) has more than one operating
* point with the precharge off, and at ss_1v40_0c the operating point can land on one even with a nodeset. The
* initial condition starts it from the state that every read ends in.
.ic v(xread.pch_b)=0 v(xread.done)=0 v(xread.sae)=0 v(xread.xrefcol.rbl)={vdd} v(xread.ref)={vdd} v(xread.xtiming.robl)={vdd} v(xread.xtiming.roref)={vdd}

* controller side
Ven en_s 0 {vddd}
Vclk clk_s 0 PULSE(0 {vddd} {tfirst} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vre re_s 0 {vddd}
Vra0 ra0_s 0 {vddd}
Vra1 ra1_s 0 {vddd}
Vra2 ra2_s 0 {vddd}
Vra3 ra3_s 0 {vddd}

* The stimulus nodes carry a resistor each. With only a gate on it, a source's branch current sits near
* abstol, and ngspice could stop with its time step too small on that branch.
Ren en_s 0 100k
Rclk clk_s 0 100k
Rre re_s 0 100k
Rra0 ra0_s 0 100k
Rra1 ra1_s 0 100k
Rra2 ra2_s 0 100k
Rra3 ra3_s 0 100k

* kit buffers on VDDD drive the pins; each Q sees the input of a kit gate on VDDD, the size of the
* controller flop's D input, in place of the whole flop
Xbuf_en en_s 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuf_clk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xbuf_re re_s 0 0 vddd vddd re sky130_fd_sc_hd__buf_2
Xbuf_ra0 ra0_s 0 0 vddd vddd ra0 sky130_fd_sc_hd__buf_2
Xbuf_ra1 ra1_s 0 0 vddd vddd ra1 sky130_fd_sc_hd__buf_2
Xbuf_ra2 ra2_s 0 0 vddd vddd ra2 sky130_fd_sc_hd__buf_2
Xbuf_ra3 ra3_s 0 0 vddd vddd ra3 sky130_fd_sc_hd__buf_2
Xload_q0 q0 0 0 vddd vddd taken0 sky130_fd_sc_hd__inv_1
Xload_q1 q1 0 0 vddd vddd taken1 sky130_fd_sc_hd__inv_1
Xload_q2 q2 0 0 vddd vddd taken2 sky130_fd_sc_hd__inv_1
Xload_q3 q3 0 0 vddd vddd taken3 sky130_fd_sc_hd__inv_1
Xload_q4 q4 0 0 vddd vddd taken4 sky130_fd_sc_hd__inv_1
Xload_q5 q5 0 0 vddd vddd taken5 sky130_fd_sc_hd__inv_1
Xload_q6 q6 0 0 vddd vddd taken6 sky130_fd_sc_hd__inv_1
Xload_q7 q7 0 0 vddd vddd taken7 sky130_fd_sc_hd__inv_1
Xload_q8 q8 0 0 vddd vddd taken8 sky130_fd_sc_hd__inv_1
Xload_q9 q9 0 0 vddd vddd taken9 sky130_fd_sc_hd__inv_1
Xload_q10 q10 0 0 vddd vddd taken10 sky130_fd_sc_hd__inv_1
Xload_q11 q11 0 0 vddd vddd taken11 sky130_fd_sc_hd__inv_1
Xload_q12 q12 0 0 vddd vddd taken12 sky130_fd_sc_hd__inv_1
Xload_q13 q13 0 0 vddd vddd taken13 sky130_fd_sc_hd__inv_1
Xload_q14 q14 0 0 vddd vddd taken14 sky130_fd_sc_hd__inv_1
Xload_q15 q15 0 0 vddd vddd taken15 sky130_fd_sc_hd__inv_1

* The default solver, because KLU stops some samples here with their time step too small
.control
set num_threads=1
save i(VDD) i(Vheader) i(Vwell) i(Varray) i(Vleg) i(Vtiming) i(Vrowdec) i(Vrefcol) i(Vprecharge) i(Vsense) bl0 bl7 bl15 vddp
tran 0.1n $&tstop
rusage all

* average of each branch over the measured cycles; every figure starts invalid, so a failed meas is caught
let failed = 0
let window = tstop - tstart
let charge = 1
meas tran charge integ i(VDD) from=$&tstart to=$&tstop
let failed = failed + (charge ge 0)
let iread_ua = -charge / window * 1e6
let parts = 0
foreach branch header well array leg timing rowdec refcol precharge sense
  let part = 1
  meas tran part integ i(V$branch) from=$&tstart to=$&tstop
  let failed = failed + (part eq 1)
  let $branch = part / window * 1e6
end

* the header's own share is what enters it less what leaves on VDDA and VDDP
let header_ua = header - array - leg
let array_ua = array + well
let shares_ua = header_ua + array_ua + timing + rowdec + refcol + precharge + sense

* VDDP at both ends of the window, which should agree if the decap has reached its steady state
let vddp_first = -1
let vddp_last = -1
meas tran vddp_first find v(vddp) at=$&tstart
meas tran vddp_last find v(vddp) at=$&tstop
let failed = failed + (vddp_first lt 0) + (vddp_last lt 0)

* lowest bitline below VDDP over the measured cycles
let window_mask = time ge tstart
let bl_drop = vecmax((v(vddp) - v(bl0)) * window_mask)
let bl_drop = max(bl_drop, vecmax((v(vddp) - v(bl7)) * window_mask))
let bl_drop = max(bl_drop, vecmax((v(vddp) - v(bl15)) * window_mask))

if failed eq 0
  let timing_ua = timing
  let rowdec_ua = rowdec
  let refcol_ua = refcol
  let precharge_ua = precharge
  let sense_ua = sense
  let bl_low_mv = bl_drop / 1m
  let vddp_drift_mv = (vddp_last - vddp_first) / 1m
  echo "iread_ua = $&iread_ua"
  echo "timing_ua = $&timing_ua"
  echo "rowdec_ua = $&rowdec_ua"
  echo "refcol_ua = $&refcol_ua"
  echo "precharge_ua = $&precharge_ua"
  echo "sense_ua = $&sense_ua"
  echo "array_ua = $&array_ua"
  echo "header_ua = $&header_ua"
  echo "shares_ua = $&shares_ua"
  echo "bl_low_mv = $&bl_low_mv"
  echo "vddp_drift_mv = $&vddp_drift_mv"
else
  echo "power bench: $&failed measurements failed, no current printed"
end
.endc
.end
