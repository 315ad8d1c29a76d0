read cycle of one row, five back-to-back reads at 50 MHz and one after an idle gap (written by bench/gen_read.py)
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_port.spice

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* macro: periphery and an array of read ports holding known data
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_read

* controller side, awake from the start
VEN en_s 0 {vddd}
VCLK clk_s 0 pwl(0 0 10n 0 10.1n {vddd} 20n {vddd} 20.1n 0 30n 0 30.1n {vddd} 40n {vddd} 40.1n 0 50n 0 50.1n {vddd} 60n {vddd} 60.1n 0 70n 0 70.1n {vddd} 80n {vddd} 80.1n 0 90n 0 90.1n {vddd} 100n {vddd} 100.1n 0 110n 0 110.1n {vddd} 120n {vddd} 120.1n 0 5110n 0 5110.1n {vddd} 5120n {vddd} 5120.1n 0)
VRE re_s 0 pwl(0 0 20n 0 20.1n {vddd})
VRA0 ra0_s 0 pwl(0 {vddd} 40n {vddd} 40.1n {0} 80n {0} 80.1n {vddd} 100n {vddd} 100.1n {0} 5100n {0} 5100.1n {vddd})
VRA1 ra1_s 0 pwl(0 {vddd} 40n {vddd} 40.1n {0} 100n {0} 100.1n {vddd} 5100n {vddd} 5100.1n {0})
VRA2 ra2_s 0 pwl(0 {0} 60n {0} 60.1n {vddd} 5100n {vddd} 5100.1n {0})
VRA3 ra3_s 0 pwl(0 {0} 40n {0} 40.1n {vddd} 80n {vddd} 80.1n {0} 100n {0} 100.1n {vddd})

* The stimulus nodes carry a resistor each. With only a gate on it, a source's branch current sits
* near abstol, and ngspice can stop with its time step too small on that branch.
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

* The read sequencer's loop (precharge, replica bitline, DONE, replica latch) has more than one operating
* point with the precharge off, and at ss_1v40_0c the operating point can land on one even with a nodeset. The
* initial condition starts it from the state that every read ends in.
.ic v(xperiph.xread.pch_b)=0 v(xperiph.xread.done)=0 v(xperiph.xread.sae)=0 v(xperiph.xread.xrefcol.rbl)={vdd} v(xperiph.xread.ref)={vdd} v(xperiph.xread.xtiming.robl)={vdd} v(xperiph.xread.xtiming.roref)={vdd}

* array: read ports of the rows read, the others folded
.subckt bk_array_read VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

Xport_3_0 VDDA WL3 BL0 VSS bk_port
Xport_3_1 VDDA WL3 BL1 VSS bk_port
Xport_3_2 VDDA WL3 BL2 VSS bk_port
Xport_3_3 VDDA WL3 BL3 VSS bk_port
Xport_3_4 VDDA WL3 BL4 VSS bk_port
Xport_3_5 VSS WL3 BL5 VSS bk_port
Xport_3_6 VSS WL3 BL6 VSS bk_port
Xport_3_7 VDDA WL3 BL7 VSS bk_port
Xport_3_8 VSS WL3 BL8 VSS bk_port
Xport_3_9 VSS WL3 BL9 VSS bk_port
Xport_3_10 VDDA WL3 BL10 VSS bk_port
Xport_3_11 VSS WL3 BL11 VSS bk_port
Xport_3_12 VSS WL3 BL12 VSS bk_port
Xport_3_13 VSS WL3 BL13 VSS bk_port
Xport_3_14 VSS WL3 BL14 VSS bk_port
Xport_3_15 VDDA WL3 BL15 VSS bk_port
Xport_5_0 VDDA WL5 BL0 VSS bk_port
Xport_5_1 VSS WL5 BL1 VSS bk_port
Xport_5_2 VSS WL5 BL2 VSS bk_port
Xport_5_3 VSS WL5 BL3 VSS bk_port
Xport_5_4 VSS WL5 BL4 VSS bk_port
Xport_5_5 VDDA WL5 BL5 VSS bk_port
Xport_5_6 VDDA WL5 BL6 VSS bk_port
Xport_5_7 VDDA WL5 BL7 VSS bk_port
Xport_5_8 VDDA WL5 BL8 VSS bk_port
Xport_5_9 VDDA WL5 BL9 VSS bk_port
Xport_5_10 VDDA WL5 BL10 VSS bk_port
Xport_5_11 VSS WL5 BL11 VSS bk_port
Xport_5_12 VSS WL5 BL12 VSS bk_port
Xport_5_13 VDDA WL5 BL13 VSS bk_port
Xport_5_14 VSS WL5 BL14 VSS bk_port
Xport_5_15 VSS WL5 BL15 VSS bk_port
Xport_8_0 VSS WL8 BL0 VSS bk_port
Xport_8_1 VSS WL8 BL1 VSS bk_port
Xport_8_2 VSS WL8 BL2 VSS bk_port
Xport_8_3 VSS WL8 BL3 VSS bk_port
Xport_8_4 VDDA WL8 BL4 VSS bk_port
Xport_8_5 VDDA WL8 BL5 VSS bk_port
Xport_8_6 VSS WL8 BL6 VSS bk_port
Xport_8_7 VDDA WL8 BL7 VSS bk_port
Xport_8_8 VDDA WL8 BL8 VSS bk_port
Xport_8_9 VSS WL8 BL9 VSS bk_port
Xport_8_10 VDDA WL8 BL10 VSS bk_port
Xport_8_11 VDDA WL8 BL11 VSS bk_port
Xport_8_12 VDDA WL8 BL12 VSS bk_port
Xport_8_13 VDDA WL8 BL13 VSS bk_port
Xport_8_14 VSS WL8 BL14 VSS bk_port
Xport_8_15 VSS WL8 BL15 VSS bk_port
Xport_9_0 VSS WL9 BL0 VSS bk_port
Xport_9_1 VDDA WL9 BL1 VSS bk_port
Xport_9_2 VDDA WL9 BL2 VSS bk_port
Xport_9_3 VDDA WL9 BL3 VSS bk_port
Xport_9_4 VDDA WL9 BL4 VSS bk_port
Xport_9_5 VDDA WL9 BL5 VSS bk_port
Xport_9_6 VDDA WL9 BL6 VSS bk_port
Xport_9_7 VSS WL9 BL7 VSS bk_port
Xport_9_8 VSS WL9 BL8 VSS bk_port
Xport_9_9 VDDA WL9 BL9 VSS bk_port
Xport_9_10 VSS WL9 BL10 VSS bk_port
Xport_9_11 VSS WL9 BL11 VSS bk_port
Xport_9_12 VDDA WL9 BL12 VSS bk_port
Xport_9_13 VSS WL9 BL13 VSS bk_port
Xport_9_14 VSS WL9 BL14 VSS bk_port
Xport_9_15 VSS WL9 BL15 VSS bk_port
Xport_12_0 VDDA WL12 BL0 VSS bk_port
Xport_12_1 VDDA WL12 BL1 VSS bk_port
Xport_12_2 VSS WL12 BL2 VSS bk_port
Xport_12_3 VDDA WL12 BL3 VSS bk_port
Xport_12_4 VDDA WL12 BL4 VSS bk_port
Xport_12_5 VSS WL12 BL5 VSS bk_port
Xport_12_6 VDDA WL12 BL6 VSS bk_port
Xport_12_7 VDDA WL12 BL7 VSS bk_port
Xport_12_8 VDDA WL12 BL8 VSS bk_port
Xport_12_9 VDDA WL12 BL9 VSS bk_port
Xport_12_10 VSS WL12 BL10 VSS bk_port
Xport_12_11 VSS WL12 BL11 VSS bk_port
Xport_12_12 VSS WL12 BL12 VSS bk_port
Xport_12_13 VSS WL12 BL13 VSS bk_port
Xport_12_14 VSS WL12 BL14 VSS bk_port
Xport_12_15 VSS WL12 BL15 VSS bk_port
Xport_14_0 VSS WL14 BL0 VSS bk_port
Xport_14_1 VSS WL14 BL1 VSS bk_port
Xport_14_2 VSS WL14 BL2 VSS bk_port
Xport_14_3 VSS WL14 BL3 VSS bk_port
Xport_14_4 VSS WL14 BL4 VSS bk_port
Xport_14_5 VSS WL14 BL5 VSS bk_port
Xport_14_6 VDDA WL14 BL6 VSS bk_port
Xport_14_7 VDDA WL14 BL7 VSS bk_port
Xport_14_8 VSS WL14 BL8 VSS bk_port
Xport_14_9 VDDA WL14 BL9 VSS bk_port
Xport_14_10 VDDA WL14 BL10 VSS bk_port
Xport_14_11 VSS WL14 BL11 VSS bk_port
Xport_14_12 VDDA WL14 BL12 VSS bk_port
Xport_14_13 VDDA WL14 BL13 VSS bk_port
Xport_14_14 VDDA WL14 BL14 VSS bk_port
Xport_14_15 VDDA WL14 BL15 VSS bk_port

* idle ports, folded
XMB_0_vdda BL0 VSS idle_0_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_0_vdda idle_0_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_0_vss BL0 VSS idle_0_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_0_vss idle_0_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_1_vdda BL1 VSS idle_1_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_1_vdda idle_1_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_1_vss BL1 VSS idle_1_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_1_vss idle_1_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_2_vdda BL2 VSS idle_2_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG_2_vdda idle_2_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB_2_vss BL2 VSS idle_2_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=4 m=4
XMG_2_vss idle_2_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=4 m=4
XMB_3_vdda BL3 VSS idle_3_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_3_vdda idle_3_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_3_vss BL3 VSS idle_3_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_3_vss idle_3_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_4_vdda BL4 VSS idle_4_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=4 m=4
XMG_4_vdda idle_4_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=4 m=4
XMB_4_vss BL4 VSS idle_4_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG_4_vss idle_4_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB_5_vdda BL5 VSS idle_5_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_5_vdda idle_5_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_5_vss BL5 VSS idle_5_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_5_vss idle_5_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_6_vdda BL6 VSS idle_6_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=4 m=4
XMG_6_vdda idle_6_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=4 m=4
XMB_6_vss BL6 VSS idle_6_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG_6_vss idle_6_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB_7_vdda BL7 VSS idle_7_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=3 m=3
XMG_7_vdda idle_7_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=3 m=3
XMB_7_vss BL7 VSS idle_7_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=7 m=7
XMG_7_vss idle_7_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=7 m=7
XMB_8_vdda BL8 VSS idle_8_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_8_vdda idle_8_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_8_vss BL8 VSS idle_8_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_8_vss idle_8_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_9_vdda BL9 VSS idle_9_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=4 m=4
XMG_9_vdda idle_9_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=4 m=4
XMB_9_vss BL9 VSS idle_9_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG_9_vss idle_9_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB_10_vdda BL10 VSS idle_10_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=4 m=4
XMG_10_vdda idle_10_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=4 m=4
XMB_10_vss BL10 VSS idle_10_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG_10_vss idle_10_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB_11_vdda BL11 VSS idle_11_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=7 m=7
XMG_11_vdda idle_11_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=7 m=7
XMB_11_vss BL11 VSS idle_11_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=3 m=3
XMG_11_vss idle_11_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=3 m=3
XMB_12_vdda BL12 VSS idle_12_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_12_vdda idle_12_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_12_vss BL12 VSS idle_12_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_12_vss idle_12_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_13_vdda BL13 VSS idle_13_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_13_vdda idle_13_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_13_vss BL13 VSS idle_13_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG_13_vss idle_13_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
XMB_14_vdda BL14 VSS idle_14_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=7 m=7
XMG_14_vdda idle_14_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=7 m=7
XMB_14_vss BL14 VSS idle_14_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=3 m=3
XMG_14_vss idle_14_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=3 m=3
XMB_15_vdda BL15 VSS idle_15_vdda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG_15_vdda idle_15_vdda VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB_15_vss BL15 VSS idle_15_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=4 m=4
XMG_15_vss idle_15_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=4 m=4

* static current of the 256 cells left out, bk_load 16 times over
XMP_load load_mid load_mid VDDA VNW sky130_fd_pr__pfet_01v8 w=33.6 l=0.6 ad=9.76 as=9.76 pd=113.6 ps=113.6 mult=16 m=16
XMN_load load_mid VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 ad=134.4 as=206.4 pd=1049.6 ps=1577.6 mult=16 m=16
XMD_load VDDA load_mid VDDA VNW sky130_fd_pr__pfet_01v8 w=20.16 l=0.6 ad=5.856 as=5.856 pd=68.16 ps=68.16 mult=16 m=16

* wire loads
Cwire_wl0 WL0 VSS 60f
Cwire_wl1 WL1 VSS 60f
Cwire_wl2 WL2 VSS 60f
Cwire_wl3 WL3 VSS 60f
Cwire_wl4 WL4 VSS 60f
Cwire_wl5 WL5 VSS 60f
Cwire_wl6 WL6 VSS 60f
Cwire_wl7 WL7 VSS 60f
Cwire_wl8 WL8 VSS 60f
Cwire_wl9 WL9 VSS 60f
Cwire_wl10 WL10 VSS 60f
Cwire_wl11 WL11 VSS 60f
Cwire_wl12 WL12 VSS 60f
Cwire_wl13 WL13 VSS 60f
Cwire_wl14 WL14 VSS 60f
Cwire_wl15 WL15 VSS 60f
Cwire_bl0 BL0 VSS 21f
Cwire_bl1 BL1 VSS 21f
Cwire_bl2 BL2 VSS 21f
Cwire_bl3 BL3 VSS 21f
Cwire_bl4 BL4 VSS 21f
Cwire_bl5 BL5 VSS 21f
Cwire_bl6 BL6 VSS 21f
Cwire_bl7 BL7 VSS 21f
Cwire_bl8 BL8 VSS 21f
Cwire_bl9 BL9 VSS 21f
Cwire_bl10 BL10 VSS 21f
Cwire_bl11 BL11 VSS 21f
Cwire_bl12 BL12 VSS 21f
Cwire_bl13 BL13 VSS 21f
Cwire_bl14 BL14 VSS 21f
Cwire_bl15 BL15 VSS 21f
.ends bk_array_read

* step limit in the read windows
VSTEP step 0 pwl(9.550n 0m 9.750n 1m 9.950n 0m 10.150n 1m 10.350n 0m 10.550n 1m 10.750n 0m 10.950n 1m 11.150n 0m 11.350n 1m 11.550n 0m 11.750n 1m 11.950n 0m 12.150n 1m 12.350n 0m 12.550n 1m 12.750n 0m 12.950n 1m 13.150n 0m 13.350n 1m 13.550n 0m 13.750n 1m 13.950n 0m 14.150n 1m 14.350n 0m 14.550n 1m 14.750n 0m 14.950n 1m 15.150n 0m 15.350n 1m 15.550n 0m 15.750n 1m 15.950n 0m 16.150n 1m 16.350n 0m 16.550n 1m 16.750n 0m 16.950n 1m 17.150n 0m 17.350n 1m 17.550n 0m 17.750n 1m 17.950n 0m 18.150n 1m 18.350n 0m 18.550n 1m 18.750n 0m 18.950n 1m 19.150n 0m 19.350n 1m 19.550n 0m 29.550n 1m 29.750n 0m 29.950n 1m 30.150n 0m 30.350n 1m 30.550n 0m 30.750n 1m 30.950n 0m 31.150n 1m 31.350n 0m 31.550n 1m 31.750n 0m 31.950n 1m 32.150n 0m 32.350n 1m 32.550n 0m 32.750n 1m 32.950n 0m 33.150n 1m 33.350n 0m 33.550n 1m 33.750n 0m 33.950n 1m 34.150n 0m 34.350n 1m 34.550n 0m 34.750n 1m 34.950n 0m 35.150n 1m 35.350n 0m 35.550n 1m 35.750n 0m 35.950n 1m 36.150n 0m 36.350n 1m 36.550n 0m 36.750n 1m 36.950n 0m 37.150n 1m 37.350n 0m 37.550n 1m 37.750n 0m 37.950n 1m 38.150n 0m 38.350n 1m 38.550n 0m 38.750n 1m 38.950n 0m 39.150n 1m 39.350n 0m 39.550n 1m 49.550n 0m 49.750n 1m 49.950n 0m 50.150n 1m 50.350n 0m 50.550n 1m 50.750n 0m 50.950n 1m 51.150n 0m 51.350n 1m 51.550n 0m 51.750n 1m 51.950n 0m 52.150n 1m 52.350n 0m 52.550n 1m 52.750n 0m 52.950n 1m 53.150n 0m 53.350n 1m 53.550n 0m 53.750n 1m 53.950n 0m 54.150n 1m 54.350n 0m 54.550n 1m 54.750n 0m 54.950n 1m 55.150n 0m 55.350n 1m 55.550n 0m 55.750n 1m 55.950n 0m 56.150n 1m 56.350n 0m 56.550n 1m 56.750n 0m 56.950n 1m 57.150n 0m 57.350n 1m 57.550n 0m 57.750n 1m 57.950n 0m 58.150n 1m 58.350n 0m 58.550n 1m 58.750n 0m 58.950n 1m 59.150n 0m 59.350n 1m 59.550n 0m 69.550n 1m 69.750n 0m 69.950n 1m 70.150n 0m 70.350n 1m 70.550n 0m 70.750n 1m 70.950n 0m 71.150n 1m 71.350n 0m 71.550n 1m 71.750n 0m 71.950n 1m 72.150n 0m 72.350n 1m 72.550n 0m 72.750n 1m 72.950n 0m 73.150n 1m 73.350n 0m 73.550n 1m 73.750n 0m 73.950n 1m 74.150n 0m 74.350n 1m 74.550n 0m 74.750n 1m 74.950n 0m 75.150n 1m 75.350n 0m 75.550n 1m 75.750n 0m 75.950n 1m 76.150n 0m 76.350n 1m 76.550n 0m 76.750n 1m 76.950n 0m 77.150n 1m 77.350n 0m 77.550n 1m 77.750n 0m 77.950n 1m 78.150n 0m 78.350n 1m 78.550n 0m 78.750n 1m 78.950n 0m 79.150n 1m 79.350n 0m 79.550n 1m 89.550n 0m 89.750n 1m 89.950n 0m 90.150n 1m 90.350n 0m 90.550n 1m 90.750n 0m 90.950n 1m 91.150n 0m 91.350n 1m 91.550n 0m 91.750n 1m 91.950n 0m 92.150n 1m 92.350n 0m 92.550n 1m 92.750n 0m 92.950n 1m 93.150n 0m 93.350n 1m 93.550n 0m 93.750n 1m 93.950n 0m 94.150n 1m 94.350n 0m 94.550n 1m 94.750n 0m 94.950n 1m 95.150n 0m 95.350n 1m 95.550n 0m 95.750n 1m 95.950n 0m 96.150n 1m 96.350n 0m 96.550n 1m 96.750n 0m 96.950n 1m 97.150n 0m 97.350n 1m 97.550n 0m 97.750n 1m 97.950n 0m 98.150n 1m 98.350n 0m 98.550n 1m 98.750n 0m 98.950n 1m 99.150n 0m 99.350n 1m 99.550n 0m 109.550n 1m 109.650n 0m 109.750n 1m 109.850n 0m 109.950n 1m 110.050n 0m 110.150n 1m 110.250n 0m 110.350n 1m 110.450n 0m 110.550n 1m 110.650n 0m 110.750n 1m 110.850n 0m 110.950n 1m 111.050n 0m 111.150n 1m 111.250n 0m 111.350n 1m 111.450n 0m 111.550n 1m 111.650n 0m 111.750n 1m 111.850n 0m 111.950n 1m 112.050n 0m 112.150n 1m 112.250n 0m 112.350n 1m 112.450n 0m 112.550n 1m 112.650n 0m 112.750n 1m 112.850n 0m 112.950n 1m 113.050n 0m 113.150n 1m 113.250n 0m 113.350n 1m 113.450n 0m 113.550n 1m 113.650n 0m 113.750n 1m 113.850n 0m 113.950n 1m 114.050n 0m 114.150n 1m 114.250n 0m 114.350n 1m 114.450n 0m 114.550n 1m 114.650n 0m 114.750n 1m 114.850n 0m 114.950n 1m 115.050n 0m 115.150n 1m 115.250n 0m 115.350n 1m 115.450n 0m 115.550n 1m 115.650n 0m 115.750n 1m 115.850n 0m 115.950n 1m 116.050n 0m 116.150n 1m 116.250n 0m 116.350n 1m 116.450n 0m 116.550n 1m 116.650n 0m 116.750n 1m 116.850n 0m 116.950n 1m 117.050n 0m 117.150n 1m 117.250n 0m 117.350n 1m 117.450n 0m 117.550n 1m 117.650n 0m 117.750n 1m 117.850n 0m 117.950n 1m 118.050n 0m 118.150n 1m 118.250n 0m 118.350n 1m 118.450n 0m 118.550n 1m 118.650n 0m 118.750n 1m 118.850n 0m 118.950n 1m 119.050n 0m 119.150n 1m 119.250n 0m 119.350n 1m 119.450n 0m 119.550n 1m 5109.550n 0m 5109.650n 1m 5109.750n 0m 5109.850n 1m 5109.950n 0m 5110.050n 1m 5110.150n 0m 5110.250n 1m 5110.350n 0m 5110.450n 1m 5110.550n 0m 5110.650n 1m 5110.750n 0m 5110.850n 1m 5110.950n 0m 5111.050n 1m 5111.150n 0m 5111.250n 1m 5111.350n 0m 5111.450n 1m 5111.550n 0m 5111.650n 1m 5111.750n 0m 5111.850n 1m 5111.950n 0m 5112.050n 1m 5112.150n 0m 5112.250n 1m 5112.350n 0m 5112.450n 1m 5112.550n 0m 5112.650n 1m 5112.750n 0m 5112.850n 1m 5112.950n 0m 5113.050n 1m 5113.150n 0m 5113.250n 1m 5113.350n 0m 5113.450n 1m 5113.550n 0m 5113.650n 1m 5113.750n 0m 5113.850n 1m 5113.950n 0m 5114.050n 1m 5114.150n 0m 5114.250n 1m 5114.350n 0m 5114.450n 1m 5114.550n 0m 5114.650n 1m 5114.750n 0m 5114.850n 1m 5114.950n 0m 5115.050n 1m 5115.150n 0m 5115.250n 1m 5115.350n 0m 5115.450n 1m 5115.550n 0m 5115.650n 1m 5115.750n 0m 5115.850n 1m 5115.950n 0m 5116.050n 1m 5116.150n 0m 5116.250n 1m 5116.350n 0m 5116.450n 1m 5116.550n 0m 5116.650n 1m 5116.750n 0m 5116.850n 1m 5116.950n 0m 5117.050n 1m 5117.150n 0m 5117.250n 1m 5117.350n 0m 5117.450n 1m 5117.550n 0m 5117.650n 1m 5117.750n 0m 5117.850n 1m 5117.950n 0m 5118.050n 1m 5118.150n 0m 5118.250n 1m 5118.350n 0m 5118.450n 1m 5118.550n 0m 5118.650n 1m 5118.750n 0m 5118.850n 1m 5118.950n 0m 5119.050n 1m 5119.150n 0m 5119.250n 1m 5119.350n 0m 5119.450n 1m 5119.550n 0m)
RSTEP step 0 1k

.option klu

.save v(clk) v(vddd) v(xperiph.vddp) v(xperiph.xread.pch_b) v(xperiph.xread.sae) v(xperiph.xread.done) v(xperiph.xread.ref) v(xperiph.xread.xrefcol.rbl) v(wl14) v(wl9) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
tran 1n 5130n 0 50n

* every figure starts invalid, so a failed meas is caught
let failed = 0
let half_vddd = v(vddd)[0] / 2
let tclk1 = -1
meas tran tclk1 when v(clk)=$&half_vddd rise=2
let failed = failed + (tclk1 lt 0)
let tclk2 = -1
meas tran tclk2 when v(clk)=$&half_vddd rise=3
let failed = failed + (tclk2 lt 0)
let tclk3 = -1
meas tran tclk3 when v(clk)=$&half_vddd rise=4
let failed = failed + (tclk3 lt 0)
let tclk4 = -1
meas tran tclk4 when v(clk)=$&half_vddd rise=5
let failed = failed + (tclk4 lt 0)
let tclk5 = -1
meas tran tclk5 when v(clk)=$&half_vddd rise=6
let failed = failed + (tclk5 lt 0)
let tclk6 = -1
meas tran tclk6 when v(clk)=$&half_vddd rise=7
let failed = failed + (tclk6 lt 0)
let vddp_start = -1
meas tran vddp_start find v(xperiph.vddp) at=$&tclk1
let failed = failed + (vddp_start lt 0)
let half = vddp_start / 2
* the wordline stops short of the rail, so its rise is timed at a quarter of VDDP
let quarter = vddp_start / 4

* Q of the columns that change, last back-to-back read and the read after the gap
let read_s = 0
let tcross = -1
meas tran tcross when v(q0)=$&half fall=1 td=$&tclk5
let failed = failed + (tcross lt tclk5)
let read_s = max(read_s, tcross - tclk5)
let tcross = -1
meas tran tcross when v(q5)=$&half fall=1 td=$&tclk5
let failed = failed + (tcross lt tclk5)
let read_s = max(read_s, tcross - tclk5)
let tcross = -1
meas tran tcross when v(q8)=$&half fall=1 td=$&tclk5
let failed = failed + (tcross lt tclk5)
let read_s = max(read_s, tcross - tclk5)
let tcross = -1
meas tran tcross when v(q12)=$&half rise=1 td=$&tclk5
let failed = failed + (tcross lt tclk5)
let read_s = max(read_s, tcross - tclk5)
let tcross = -1
meas tran tcross when v(q14)=$&half rise=1 td=$&tclk5
let failed = failed + (tcross lt tclk5)
let read_s = max(read_s, tcross - tclk5)
let tcross = -1
meas tran tcross when v(q15)=$&half rise=1 td=$&tclk5
let failed = failed + (tcross lt tclk5)
let read_s = max(read_s, tcross - tclk5)
let idle_s = 0
let tcross = -1
meas tran tcross when v(q1)=$&half rise=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q2)=$&half rise=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q3)=$&half rise=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q4)=$&half rise=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q5)=$&half rise=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q7)=$&half fall=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q10)=$&half fall=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q13)=$&half fall=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q14)=$&half fall=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)
let tcross = -1
meas tran tcross when v(q15)=$&half fall=1 td=$&tclk6
let failed = failed + (tcross lt tclk6)
let idle_s = max(idle_s, tcross - tclk6)

* phases of the last back-to-back read
let tpch_rise = -1
let twl = -1
let tdone = -1
let tsae = -1
let tpch_fall = -1
meas tran tpch_rise when v(xperiph.xread.pch_b)=$&half rise=1 td=$&tclk5
meas tran twl when v(wl14)=$&quarter rise=1 td=$&tclk5
meas tran tdone when v(xperiph.xread.done)=$&half rise=1 td=$&tclk5
meas tran tsae when v(xperiph.xread.sae)=$&half rise=1 td=$&tclk5
meas tran tpch_fall when v(xperiph.xread.pch_b)=$&half fall=1 td=$&tpch_rise
let failed = failed + (tpch_rise lt tclk5) + (twl lt tpch_rise) + (tdone lt twl)
let failed = failed + (tsae lt tdone) + (tpch_fall lt tsae)

* lines at SAE
let bl0_sae = -1
let bl1_sae = -1
let ref_sae = -1
let vddp_sae = -1
meas tran bl0_sae find v(bl0) at=$&tsae
meas tran bl1_sae find v(bl6) at=$&tsae
meas tran ref_sae find v(xperiph.xread.ref) at=$&tsae
meas tran vddp_sae find v(xperiph.vddp) at=$&tsae
let failed = failed + (bl0_sae lt 0) + (bl1_sae lt 0) + (ref_sae lt 0) + (vddp_sae lt 0)

* precharge back on a bitline read as 1, in the read before each measured one
let tsae_restore_s = -1
let tpch_restore_s = -1
let vddp_restore_s = -1
let tback_restore_s = -1
meas tran tsae_restore_s when v(xperiph.xread.sae)=$&half rise=1 td=$&tclk4
meas tran tpch_restore_s when v(xperiph.xread.pch_b)=$&half fall=1 td=$&tsae_restore_s
meas tran vddp_restore_s find v(xperiph.vddp) at=$&tsae_restore_s
let level_restore_s = vddp_restore_s - 10m
meas tran tback_restore_s when v(bl0)=$&level_restore_s rise=1 td=$&tpch_restore_s
let failed = failed + (tsae_restore_s lt tclk4) + (tpch_restore_s lt tsae_restore_s) + (vddp_restore_s lt 0)
let failed = failed + (tback_restore_s lt tpch_restore_s)
let restore_s = tback_restore_s - tpch_restore_s
let tsae_restore_idle_s = -1
let tpch_restore_idle_s = -1
let vddp_restore_idle_s = -1
let tback_restore_idle_s = -1
meas tran tsae_restore_idle_s when v(xperiph.xread.sae)=$&half rise=1 td=$&tclk5
meas tran tpch_restore_idle_s when v(xperiph.xread.pch_b)=$&half fall=1 td=$&tsae_restore_idle_s
meas tran vddp_restore_idle_s find v(xperiph.vddp) at=$&tsae_restore_idle_s
let level_restore_idle_s = vddp_restore_idle_s - 10m
meas tran tback_restore_idle_s when v(bl6)=$&level_restore_idle_s rise=1 td=$&tpch_restore_idle_s
let failed = failed + (tsae_restore_idle_s lt tclk5) + (tpch_restore_idle_s lt tsae_restore_idle_s) + (vddp_restore_idle_s lt 0)
let failed = failed + (tback_restore_idle_s lt tpch_restore_idle_s)
let restore_idle_s = tback_restore_idle_s - tpch_restore_idle_s

* lines at the end of the idle gap, and the deepest bitline of every read
let tgap_end = tclk6 - 1n
let vddp_gap = -1
let ref_gap = -1
let rbl_gap = -1
meas tran vddp_gap find v(xperiph.vddp) at=$&tgap_end
meas tran ref_gap find v(xperiph.xread.ref) at=$&tgap_end
meas tran rbl_gap find v(xperiph.xread.xrefcol.rbl) at=$&tgap_end
let failed = failed + (vddp_gap lt 0) + (ref_gap lt 0) + (rbl_gap lt 0)
let gap_droop = max(vddp_gap - ref_gap, vddp_gap - rbl_gap)
let window = time ge tclk1
let bl_drop = 0
let bl_gap = -1
meas tran bl_gap find v(bl0) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl0)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl1) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl1)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl2) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl2)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl3) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl3)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl4) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl4)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl5) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl5)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl6) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl6)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl7) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl7)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl8) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl8)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl9) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl9)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl10) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl10)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl11) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl11)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl12) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl12)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl13) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl13)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl14) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl14)) * window))
let bl_gap = -1
meas tran bl_gap find v(bl15) at=$&tgap_end
let failed = failed + (bl_gap lt 0)
let gap_droop = max(gap_droop, vddp_gap - bl_gap)
let bl_drop = max(bl_drop, vecmax((v(xperiph.vddp) - v(bl15)) * window))

if failed eq 0
  let read_ns = (restore_s + read_s) / 1n
  let read_idle_ns = (restore_idle_s + idle_s) / 1n
  let restore_ns = restore_s / 1n
  let access_ns = read_s / 1n
  let restore_idle_ns = restore_idle_s / 1n
  let access_idle_ns = idle_s / 1n
  let precharge_ns = (tpch_rise - tclk5) / 1n
  let wordline_ns = (twl - tpch_rise) / 1n
  let done_ns = (tdone - twl) / 1n
  let sense_ns = (tclk5 + read_s - tdone) / 1n
  let bl0_margin_mv = (bl0_sae - ref_sae) / 1m
  let bl1_margin_mv = (ref_sae - bl1_sae) / 1m
  let margin_ratio = bl0_margin_mv / bl1_margin_mv
  let bl_low_mv = bl_drop / 1m
  let gap_droop_mv = gap_droop / 1m
  echo "read_ns = $&read_ns"
  echo "read_idle_ns = $&read_idle_ns"
  echo "restore_ns = $&restore_ns"
  echo "access_ns = $&access_ns"
  echo "restore_idle_ns = $&restore_idle_ns"
  echo "access_idle_ns = $&access_idle_ns"
  echo "precharge_ns = $&precharge_ns"
  echo "wordline_ns = $&wordline_ns"
  echo "done_ns = $&done_ns"
  echo "sense_ns = $&sense_ns"
  echo "bl0_margin_mv = $&bl0_margin_mv"
  echo "bl1_margin_mv = $&bl1_margin_mv"
  echo "margin_ratio = $&margin_ratio"
  echo "bl_low_mv = $&bl_low_mv"
  echo "gap_droop_mv = $&gap_droop_mv"
else
  echo "read bench: $&failed measurements failed, no timing printed"
end

* every Q just before the next rising CLK, and at the end for the read after the gap
* A failed meas leaves level at -1, while a Q that rests a fraction of a mV below ground is a 0.
let read_errors = 0
let checked = 0
let level = -1
meas tran level find v(q0) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q1) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q2) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q3) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q4) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q5) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q6) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q7) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q8) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q9) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q10) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q11) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q12) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q13) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q14) at=49.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q15) at=49.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q0) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q1) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q2) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q3) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q4) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q5) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q6) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q7) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q8) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q9) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q10) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q11) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q12) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q13) at=69.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q14) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q15) at=69.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q0) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q1) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q2) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q3) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q4) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q5) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q6) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q7) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q8) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q9) at=89.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q10) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q11) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q12) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q13) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q14) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q15) at=89.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q0) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q1) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q2) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q3) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q4) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q5) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q6) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q7) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q8) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q9) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q10) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q11) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q12) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q13) at=109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q14) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q15) at=109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q0) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q1) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q2) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q3) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q4) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q5) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q6) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q7) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q8) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q9) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q10) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q11) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q12) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q13) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q14) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q15) at=5109.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q0) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q1) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q2) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q3) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q4) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q5) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q6) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q7) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q8) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q9) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q10) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q11) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q12) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 1) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q13) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q14) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
let level = -1
meas tran level find v(q15) at=5129.8n
let read_errors = read_errors + ((level gt half) ne 0) + (level le -1)
let checked = checked + 1
if checked eq 96
  echo "read_errors = $&read_errors"
else
  echo "read bench: Q checked only $&checked times, no read_errors printed"
end
rusage all
.endc
.end
