read cycle of one row, 20 back-to-back reads at 50 MHz (written by bench/gen_read.py)

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0
VEN en_src 0 {vddd}
Xen_buf en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xheader vdd en vdda vddp vss bk_header

* controller pins through kit buffers on VDDD
VCLK_src clk_src 0 pulse(0 {vddd} 10n 0.1n 0.1n 9.9n 20n)
VRE_src re_src 0 pwl(0 0 20.0n 0 20.10n {vddd})
VRA0_src ra0_src 0 pwl(0 {0} 40.0n {0} 40.10n {vddd} 60.0n {vddd} 60.10n {0} 80.0n {0} 80.10n {vddd} 100.0n {vddd} 100.10n {0} 120.0n {0} 120.10n {vddd} 140.0n {vddd} 140.10n {0} 160.0n {0} 160.10n {vddd} 180.0n {vddd} 180.10n {0} 200.0n {0} 200.10n {vddd} 220.0n {vddd} 220.10n {0} 240.0n {0} 240.10n {vddd} 260.0n {vddd} 260.10n {0} 280.0n {0} 280.10n {vddd} 300.0n {vddd} 300.10n {0} 320.0n {0} 320.10n {vddd} 360.0n {vddd} 360.10n {0} 380.0n {0} 380.10n {vddd} 400.0n {vddd} 400.10n {0})
VRA1_src ra1_src 0 pwl(0 {0} 60.0n {0} 60.10n {vddd} 100.0n {vddd} 100.10n {0} 140.0n {0} 140.10n {vddd} 180.0n {vddd} 180.10n {0} 220.0n {0} 220.10n {vddd} 260.0n {vddd} 260.10n {0} 300.0n {0} 300.10n {vddd} 340.0n {vddd} 340.10n {0} 360.0n {0} 360.10n {vddd} 380.0n {vddd} 380.10n {0} 400.0n {0} 400.10n {vddd})
VRA2_src ra2_src 0 pwl(0 {0} 100.0n {0} 100.10n {vddd} 180.0n {vddd} 180.10n {0} 260.0n {0} 260.10n {vddd})
VRA3_src ra3_src 0 pwl(0 {0} 180.0n {0} 180.10n {vddd} 340.0n {vddd} 340.10n {0} 380.0n {0} 380.10n {vddd})
Xclk_buf clk_src vss vss vddd vddd clk sky130_fd_sc_hd__buf_2
Xre_buf re_src vss vss vddd vddd re sky130_fd_sc_hd__buf_2
Xra0_buf ra0_src vss vss vddd vddd ra0 sky130_fd_sc_hd__buf_2
Xra1_buf ra1_src vss vss vddd vddd ra1 sky130_fd_sc_hd__buf_2
Xra2_buf ra2_src vss vss vddd vddd ra2 sky130_fd_sc_hd__buf_2
Xra3_buf ra3_src vss vss vddd vddd ra3 sky130_fd_sc_hd__buf_2

* periphery
Xtiming vddp vss clk re ra0 ra1 ra2 ra3 done ral0 ral1 ral2 ral3 pch_b wle sae bk_timing
Xrowdec vddp vss ral0 ral1 ral2 ral3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr bk_rowdec
Xrefcol vddp vss pch_b wlr ref done bk_refcol

* wordline wire loads
Cwire_wl0 wl0 vss 21f
Cwire_wl1 wl1 vss 21f
Cwire_wl2 wl2 vss 21f
Cwire_wl3 wl3 vss 21f
Cwire_wl4 wl4 vss 21f
Cwire_wl5 wl5 vss 21f
Cwire_wl6 wl6 vss 21f
Cwire_wl7 wl7 vss 21f
Cwire_wl8 wl8 vss 21f
Cwire_wl9 wl9 vss 21f
Cwire_wl10 wl10 vss 21f
Cwire_wl11 wl11 vss 21f
Cwire_wl12 wl12 vss 21f
Cwire_wl13 wl13 vss 21f
Cwire_wl14 wl14 vss 21f
Cwire_wl15 wl15 vss 21f

* column 0
Xport_0_0 vdda wl0 bl0 vss bk_port
Xport_1_0 vss wl1 bl0 vss bk_port
Xport_2_0 vss wl2 bl0 vss bk_port
Xport_3_0 vdda wl3 bl0 vss bk_port
Xport_4_0 vdda wl4 bl0 vss bk_port
Xport_5_0 vdda wl5 bl0 vss bk_port
Xport_6_0 vss wl6 bl0 vss bk_port
Xport_7_0 vdda wl7 bl0 vss bk_port
Xport_8_0 vss wl8 bl0 vss bk_port
Xport_9_0 vss wl9 bl0 vss bk_port
Xport_10_0 vdda wl10 bl0 vss bk_port
Xport_11_0 vss wl11 bl0 vss bk_port
Xport_12_0 vdda wl12 bl0 vss bk_port
Xport_13_0 vdda wl13 bl0 vss bk_port
Xport_14_0 vss wl14 bl0 vss bk_port
Xport_15_0 vss wl15 bl0 vss bk_port
Cwire_bl0 bl0 vss 21f
Xpre0 vddp pch_b bl0 bk_precharge
Xsense0 vddp vss bl0 ref sae q0 bk_sense
Xq_load0 q0 vss vss vddd vddd q_in0 sky130_fd_sc_hd__buf_1

* column 1
Xport_0_1 vss wl0 bl1 vss bk_port
Xport_1_1 vdda wl1 bl1 vss bk_port
Xport_2_1 vss wl2 bl1 vss bk_port
Xport_3_1 vdda wl3 bl1 vss bk_port
Xport_4_1 vdda wl4 bl1 vss bk_port
Xport_5_1 vss wl5 bl1 vss bk_port
Xport_6_1 vdda wl6 bl1 vss bk_port
Xport_7_1 vss wl7 bl1 vss bk_port
Xport_8_1 vss wl8 bl1 vss bk_port
Xport_9_1 vdda wl9 bl1 vss bk_port
Xport_10_1 vdda wl10 bl1 vss bk_port
Xport_11_1 vss wl11 bl1 vss bk_port
Xport_12_1 vdda wl12 bl1 vss bk_port
Xport_13_1 vdda wl13 bl1 vss bk_port
Xport_14_1 vss wl14 bl1 vss bk_port
Xport_15_1 vss wl15 bl1 vss bk_port
Cwire_bl1 bl1 vss 21f
Xpre1 vddp pch_b bl1 bk_precharge
Xsense1 vddp vss bl1 ref sae q1 bk_sense
Xq_load1 q1 vss vss vddd vddd q_in1 sky130_fd_sc_hd__buf_1

* column 2
Xport_0_2 vdda wl0 bl2 vss bk_port
Xport_1_2 vss wl1 bl2 vss bk_port
Xport_2_2 vdda wl2 bl2 vss bk_port
Xport_3_2 vdda wl3 bl2 vss bk_port
Xport_4_2 vss wl4 bl2 vss bk_port
Xport_5_2 vss wl5 bl2 vss bk_port
Xport_6_2 vdda wl6 bl2 vss bk_port
Xport_7_2 vss wl7 bl2 vss bk_port
Xport_8_2 vss wl8 bl2 vss bk_port
Xport_9_2 vdda wl9 bl2 vss bk_port
Xport_10_2 vdda wl10 bl2 vss bk_port
Xport_11_2 vdda wl11 bl2 vss bk_port
Xport_12_2 vss wl12 bl2 vss bk_port
Xport_13_2 vdda wl13 bl2 vss bk_port
Xport_14_2 vss wl14 bl2 vss bk_port
Xport_15_2 vss wl15 bl2 vss bk_port
Cwire_bl2 bl2 vss 21f
Xpre2 vddp pch_b bl2 bk_precharge
Xsense2 vddp vss bl2 ref sae q2 bk_sense
Xq_load2 q2 vss vss vddd vddd q_in2 sky130_fd_sc_hd__buf_1

* column 3
Xport_0_3 vdda wl0 bl3 vss bk_port
Xport_1_3 vss wl1 bl3 vss bk_port
Xport_2_3 vdda wl2 bl3 vss bk_port
Xport_3_3 vdda wl3 bl3 vss bk_port
Xport_4_3 vss wl4 bl3 vss bk_port
Xport_5_3 vss wl5 bl3 vss bk_port
Xport_6_3 vss wl6 bl3 vss bk_port
Xport_7_3 vdda wl7 bl3 vss bk_port
Xport_8_3 vss wl8 bl3 vss bk_port
Xport_9_3 vdda wl9 bl3 vss bk_port
Xport_10_3 vdda wl10 bl3 vss bk_port
Xport_11_3 vss wl11 bl3 vss bk_port
Xport_12_3 vdda wl12 bl3 vss bk_port
Xport_13_3 vss wl13 bl3 vss bk_port
Xport_14_3 vss wl14 bl3 vss bk_port
Xport_15_3 vdda wl15 bl3 vss bk_port
Cwire_bl3 bl3 vss 21f
Xpre3 vddp pch_b bl3 bk_precharge
Xsense3 vddp vss bl3 ref sae q3 bk_sense
Xq_load3 q3 vss vss vddd vddd q_in3 sky130_fd_sc_hd__buf_1

* column 4
Xport_0_4 vdda wl0 bl4 vss bk_port
Xport_1_4 vdda wl1 bl4 vss bk_port
Xport_2_4 vss wl2 bl4 vss bk_port
Xport_3_4 vdda wl3 bl4 vss bk_port
Xport_4_4 vss wl4 bl4 vss bk_port
Xport_5_4 vss wl5 bl4 vss bk_port
Xport_6_4 vdda wl6 bl4 vss bk_port
Xport_7_4 vss wl7 bl4 vss bk_port
Xport_8_4 vdda wl8 bl4 vss bk_port
Xport_9_4 vdda wl9 bl4 vss bk_port
Xport_10_4 vss wl10 bl4 vss bk_port
Xport_11_4 vss wl11 bl4 vss bk_port
Xport_12_4 vdda wl12 bl4 vss bk_port
Xport_13_4 vss wl13 bl4 vss bk_port
Xport_14_4 vss wl14 bl4 vss bk_port
Xport_15_4 vdda wl15 bl4 vss bk_port
Cwire_bl4 bl4 vss 21f
Xpre4 vddp pch_b bl4 bk_precharge
Xsense4 vddp vss bl4 ref sae q4 bk_sense
Xq_load4 q4 vss vss vddd vddd q_in4 sky130_fd_sc_hd__buf_1

* column 5
Xport_0_5 vdda wl0 bl5 vss bk_port
Xport_1_5 vss wl1 bl5 vss bk_port
Xport_2_5 vdda wl2 bl5 vss bk_port
Xport_3_5 vss wl3 bl5 vss bk_port
Xport_4_5 vss wl4 bl5 vss bk_port
Xport_5_5 vdda wl5 bl5 vss bk_port
Xport_6_5 vdda wl6 bl5 vss bk_port
Xport_7_5 vss wl7 bl5 vss bk_port
Xport_8_5 vdda wl8 bl5 vss bk_port
Xport_9_5 vdda wl9 bl5 vss bk_port
Xport_10_5 vss wl10 bl5 vss bk_port
Xport_11_5 vss wl11 bl5 vss bk_port
Xport_12_5 vss wl12 bl5 vss bk_port
Xport_13_5 vdda wl13 bl5 vss bk_port
Xport_14_5 vss wl14 bl5 vss bk_port
Xport_15_5 vdda wl15 bl5 vss bk_port
Cwire_bl5 bl5 vss 21f
Xpre5 vddp pch_b bl5 bk_precharge
Xsense5 vddp vss bl5 ref sae q5 bk_sense
Xq_load5 q5 vss vss vddd vddd q_in5 sky130_fd_sc_hd__buf_1

* column 6
Xport_0_6 vss wl0 bl6 vss bk_port
Xport_1_6 vss wl1 bl6 vss bk_port
Xport_2_6 vdda wl2 bl6 vss bk_port
Xport_3_6 vss wl3 bl6 vss bk_port
Xport_4_6 vss wl4 bl6 vss bk_port
Xport_5_6 vdda wl5 bl6 vss bk_port
Xport_6_6 vdda wl6 bl6 vss bk_port
Xport_7_6 vdda wl7 bl6 vss bk_port
Xport_8_6 vss wl8 bl6 vss bk_port
Xport_9_6 vdda wl9 bl6 vss bk_port
Xport_10_6 vss wl10 bl6 vss bk_port
Xport_11_6 vss wl11 bl6 vss bk_port
Xport_12_6 vdda wl12 bl6 vss bk_port
Xport_13_6 vss wl13 bl6 vss bk_port
Xport_14_6 vdda wl14 bl6 vss bk_port
Xport_15_6 vdda wl15 bl6 vss bk_port
Cwire_bl6 bl6 vss 21f
Xpre6 vddp pch_b bl6 bk_precharge
Xsense6 vddp vss bl6 ref sae q6 bk_sense
Xq_load6 q6 vss vss vddd vddd q_in6 sky130_fd_sc_hd__buf_1

* column 7
Xport_0_7 vss wl0 bl7 vss bk_port
Xport_1_7 vss wl1 bl7 vss bk_port
Xport_2_7 vss wl2 bl7 vss bk_port
Xport_3_7 vdda wl3 bl7 vss bk_port
Xport_4_7 vss wl4 bl7 vss bk_port
Xport_5_7 vdda wl5 bl7 vss bk_port
Xport_6_7 vdda wl6 bl7 vss bk_port
Xport_7_7 vss wl7 bl7 vss bk_port
Xport_8_7 vdda wl8 bl7 vss bk_port
Xport_9_7 vss wl9 bl7 vss bk_port
Xport_10_7 vss wl10 bl7 vss bk_port
Xport_11_7 vdda wl11 bl7 vss bk_port
Xport_12_7 vdda wl12 bl7 vss bk_port
Xport_13_7 vss wl13 bl7 vss bk_port
Xport_14_7 vdda wl14 bl7 vss bk_port
Xport_15_7 vdda wl15 bl7 vss bk_port
Cwire_bl7 bl7 vss 21f
Xpre7 vddp pch_b bl7 bk_precharge
Xsense7 vddp vss bl7 ref sae q7 bk_sense
Xq_load7 q7 vss vss vddd vddd q_in7 sky130_fd_sc_hd__buf_1

* column 8
Xport_0_8 vss wl0 bl8 vss bk_port
Xport_1_8 vss wl1 bl8 vss bk_port
Xport_2_8 vdda wl2 bl8 vss bk_port
Xport_3_8 vss wl3 bl8 vss bk_port
Xport_4_8 vdda wl4 bl8 vss bk_port
Xport_5_8 vdda wl5 bl8 vss bk_port
Xport_6_8 vss wl6 bl8 vss bk_port
Xport_7_8 vss wl7 bl8 vss bk_port
Xport_8_8 vdda wl8 bl8 vss bk_port
Xport_9_8 vss wl9 bl8 vss bk_port
Xport_10_8 vss wl10 bl8 vss bk_port
Xport_11_8 vdda wl11 bl8 vss bk_port
Xport_12_8 vdda wl12 bl8 vss bk_port
Xport_13_8 vdda wl13 bl8 vss bk_port
Xport_14_8 vss wl14 bl8 vss bk_port
Xport_15_8 vdda wl15 bl8 vss bk_port
Cwire_bl8 bl8 vss 21f
Xpre8 vddp pch_b bl8 bk_precharge
Xsense8 vddp vss bl8 ref sae q8 bk_sense
Xq_load8 q8 vss vss vddd vddd q_in8 sky130_fd_sc_hd__buf_1

* column 9
Xport_0_9 vss wl0 bl9 vss bk_port
Xport_1_9 vdda wl1 bl9 vss bk_port
Xport_2_9 vdda wl2 bl9 vss bk_port
Xport_3_9 vss wl3 bl9 vss bk_port
Xport_4_9 vdda wl4 bl9 vss bk_port
Xport_5_9 vdda wl5 bl9 vss bk_port
Xport_6_9 vss wl6 bl9 vss bk_port
Xport_7_9 vss wl7 bl9 vss bk_port
Xport_8_9 vss wl8 bl9 vss bk_port
Xport_9_9 vdda wl9 bl9 vss bk_port
Xport_10_9 vss wl10 bl9 vss bk_port
Xport_11_9 vdda wl11 bl9 vss bk_port
Xport_12_9 vdda wl12 bl9 vss bk_port
Xport_13_9 vss wl13 bl9 vss bk_port
Xport_14_9 vdda wl14 bl9 vss bk_port
Xport_15_9 vss wl15 bl9 vss bk_port
Cwire_bl9 bl9 vss 21f
Xpre9 vddp pch_b bl9 bk_precharge
Xsense9 vddp vss bl9 ref sae q9 bk_sense
Xq_load9 q9 vss vss vddd vddd q_in9 sky130_fd_sc_hd__buf_1

* column 10
Xport_0_10 vss wl0 bl10 vss bk_port
Xport_1_10 vdda wl1 bl10 vss bk_port
Xport_2_10 vdda wl2 bl10 vss bk_port
Xport_3_10 vdda wl3 bl10 vss bk_port
Xport_4_10 vss wl4 bl10 vss bk_port
Xport_5_10 vdda wl5 bl10 vss bk_port
Xport_6_10 vss wl6 bl10 vss bk_port
Xport_7_10 vss wl7 bl10 vss bk_port
Xport_8_10 vdda wl8 bl10 vss bk_port
Xport_9_10 vss wl9 bl10 vss bk_port
Xport_10_10 vdda wl10 bl10 vss bk_port
Xport_11_10 vdda wl11 bl10 vss bk_port
Xport_12_10 vss wl12 bl10 vss bk_port
Xport_13_10 vss wl13 bl10 vss bk_port
Xport_14_10 vdda wl14 bl10 vss bk_port
Xport_15_10 vss wl15 bl10 vss bk_port
Cwire_bl10 bl10 vss 21f
Xpre10 vddp pch_b bl10 bk_precharge
Xsense10 vddp vss bl10 ref sae q10 bk_sense
Xq_load10 q10 vss vss vddd vddd q_in10 sky130_fd_sc_hd__buf_1

* column 11
Xport_0_11 vss wl0 bl11 vss bk_port
Xport_1_11 vdda wl1 bl11 vss bk_port
Xport_2_11 vdda wl2 bl11 vss bk_port
Xport_3_11 vss wl3 bl11 vss bk_port
Xport_4_11 vdda wl4 bl11 vss bk_port
Xport_5_11 vss wl5 bl11 vss bk_port
Xport_6_11 vss wl6 bl11 vss bk_port
Xport_7_11 vdda wl7 bl11 vss bk_port
Xport_8_11 vdda wl8 bl11 vss bk_port
Xport_9_11 vss wl9 bl11 vss bk_port
Xport_10_11 vdda wl10 bl11 vss bk_port
Xport_11_11 vdda wl11 bl11 vss bk_port
Xport_12_11 vss wl12 bl11 vss bk_port
Xport_13_11 vss wl13 bl11 vss bk_port
Xport_14_11 vss wl14 bl11 vss bk_port
Xport_15_11 vdda wl15 bl11 vss bk_port
Cwire_bl11 bl11 vss 21f
Xpre11 vddp pch_b bl11 bk_precharge
Xsense11 vddp vss bl11 ref sae q11 bk_sense
Xq_load11 q11 vss vss vddd vddd q_in11 sky130_fd_sc_hd__buf_1

* column 12
Xport_0_12 vdda wl0 bl12 vss bk_port
Xport_1_12 vdda wl1 bl12 vss bk_port
Xport_2_12 vss wl2 bl12 vss bk_port
Xport_3_12 vss wl3 bl12 vss bk_port
Xport_4_12 vdda wl4 bl12 vss bk_port
Xport_5_12 vss wl5 bl12 vss bk_port
Xport_6_12 vss wl6 bl12 vss bk_port
Xport_7_12 vdda wl7 bl12 vss bk_port
Xport_8_12 vdda wl8 bl12 vss bk_port
Xport_9_12 vdda wl9 bl12 vss bk_port
Xport_10_12 vss wl10 bl12 vss bk_port
Xport_11_12 vdda wl11 bl12 vss bk_port
Xport_12_12 vss wl12 bl12 vss bk_port
Xport_13_12 vss wl13 bl12 vss bk_port
Xport_14_12 vdda wl14 bl12 vss bk_port
Xport_15_12 vss wl15 bl12 vss bk_port
Cwire_bl12 bl12 vss 21f
Xpre12 vddp pch_b bl12 bk_precharge
Xsense12 vddp vss bl12 ref sae q12 bk_sense
Xq_load12 q12 vss vss vddd vddd q_in12 sky130_fd_sc_hd__buf_1

* column 13
Xport_0_13 vdda wl0 bl13 vss bk_port
Xport_1_13 vdda wl1 bl13 vss bk_port
Xport_2_13 vss wl2 bl13 vss bk_port
Xport_3_13 vss wl3 bl13 vss bk_port
Xport_4_13 vss wl4 bl13 vss bk_port
Xport_5_13 vdda wl5 bl13 vss bk_port
Xport_6_13 vss wl6 bl13 vss bk_port
Xport_7_13 vdda wl7 bl13 vss bk_port
Xport_8_13 vdda wl8 bl13 vss bk_port
Xport_9_13 vss wl9 bl13 vss bk_port
Xport_10_13 vdda wl10 bl13 vss bk_port
Xport_11_13 vss wl11 bl13 vss bk_port
Xport_12_13 vss wl12 bl13 vss bk_port
Xport_13_13 vdda wl13 bl13 vss bk_port
Xport_14_13 vdda wl14 bl13 vss bk_port
Xport_15_13 vss wl15 bl13 vss bk_port
Cwire_bl13 bl13 vss 21f
Xpre13 vddp pch_b bl13 bk_precharge
Xsense13 vddp vss bl13 ref sae q13 bk_sense
Xq_load13 q13 vss vss vddd vddd q_in13 sky130_fd_sc_hd__buf_1

* column 14
Xport_0_14 vss wl0 bl14 vss bk_port
Xport_1_14 vdda wl1 bl14 vss bk_port
Xport_2_14 vss wl2 bl14 vss bk_port
Xport_3_14 vss wl3 bl14 vss bk_port
Xport_4_14 vdda wl4 bl14 vss bk_port
Xport_5_14 vss wl5 bl14 vss bk_port
Xport_6_14 vdda wl6 bl14 vss bk_port
Xport_7_14 vdda wl7 bl14 vss bk_port
Xport_8_14 vss wl8 bl14 vss bk_port
Xport_9_14 vss wl9 bl14 vss bk_port
Xport_10_14 vdda wl10 bl14 vss bk_port
Xport_11_14 vss wl11 bl14 vss bk_port
Xport_12_14 vss wl12 bl14 vss bk_port
Xport_13_14 vdda wl13 bl14 vss bk_port
Xport_14_14 vdda wl14 bl14 vss bk_port
Xport_15_14 vdda wl15 bl14 vss bk_port
Cwire_bl14 bl14 vss 21f
Xpre14 vddp pch_b bl14 bk_precharge
Xsense14 vddp vss bl14 ref sae q14 bk_sense
Xq_load14 q14 vss vss vddd vddd q_in14 sky130_fd_sc_hd__buf_1

* column 15
Xport_0_15 vdda wl0 bl15 vss bk_port
Xport_1_15 vss wl1 bl15 vss bk_port
Xport_2_15 vss wl2 bl15 vss bk_port
Xport_3_15 vdda wl3 bl15 vss bk_port
Xport_4_15 vdda wl4 bl15 vss bk_port
Xport_5_15 vss wl5 bl15 vss bk_port
Xport_6_15 vdda wl6 bl15 vss bk_port
Xport_7_15 vdda wl7 bl15 vss bk_port
Xport_8_15 vss wl8 bl15 vss bk_port
Xport_9_15 vss wl9 bl15 vss bk_port
Xport_10_15 vss wl10 bl15 vss bk_port
Xport_11_15 vdda wl11 bl15 vss bk_port
Xport_12_15 vss wl12 bl15 vss bk_port
Xport_13_15 vdda wl13 bl15 vss bk_port
Xport_14_15 vdda wl14 bl15 vss bk_port
Xport_15_15 vss wl15 bl15 vss bk_port
Cwire_bl15 bl15 vss 21f
Xpre15 vddp pch_b bl15 bk_precharge
Xsense15 vddp vss bl15 ref sae q15 bk_sense
Xq_load15 q15 vss vss vddd vddd q_in15 sky130_fd_sc_hd__buf_1

.save v(clk) v(vddd) v(wle) v(pch_b) v(sae) v(done) v(ref) v(vddp) v(wl14) v(wl13) v(bl0) v(bl6) v(xrefcol.rbl) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)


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
let half = v(vddp)[0] / 2

let tpch_fall = -1
let tpch_rise = -1
let twl = -1
let tdone = -1
let tsae = -1
let tq = -1
let tq_previous = -1
meas tran tpch_fall when v(pch_b)=$&half fall=1 td=$&tclk
meas tran tpch_rise when v(pch_b)=$&half rise=1 td=$&tclk
meas tran twl when v(wl14)=$&half rise=1 td=$&tclk
meas tran tdone when v(done)=$&half rise=1 td=$&tclk
meas tran tsae when v(sae)=$&half rise=1 td=$&tclk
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
meas tran ref_sae find v(ref) at=$&tsae
meas tran vddp_sae find v(vddp) at=$&tsae
let failed = failed + (bl0_sae lt 0) + (bl1_sae lt 0) + (ref_sae lt 0) + (vddp_sae lt 0)

let bl1_pre = -1
let ref_pre = -1
let rbl_pre = -1
let vddp_pre = -1
meas tran bl1_pre find v(bl6) at=$&tpch_rise
meas tran ref_pre find v(ref) at=$&tpch_rise
meas tran rbl_pre find v(xrefcol.rbl) at=$&tpch_rise
meas tran vddp_pre find v(vddp) at=$&tpch_rise
let failed = failed + (bl1_pre lt 0) + (ref_pre lt 0) + (rbl_pre lt 0) + (vddp_pre lt 0)

let bl1_low = -1
let vddp_low = -1
let tend = 430n
meas tran bl1_low min v(bl6) from=$&tclk to=$&tend
meas tran vddp_low min v(vddp) from=30n to=$&tend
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
