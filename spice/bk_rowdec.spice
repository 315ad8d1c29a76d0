* bk_rowdec: 4 to 16 row decoder with wordline drivers
.subckt bk_rowdec VDDP VSS RAL0 RAL1 RAL2 RAL3 WLE DONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15

* address complements
Xinv0 RAL0 VSS VSS VDDP VDDP ral0_b sky130_fd_sc_hd__inv_1
Xinv1 RAL1 VSS VSS VDDP VDDP ral1_b sky130_fd_sc_hd__inv_1
Xinv2 RAL2 VSS VSS VDDP VDDP ral2_b sky130_fd_sc_hd__inv_1
Xinv3 RAL3 VSS VSS VDDP VDDP ral3_b sky130_fd_sc_hd__inv_1

* predecode, low address pair
Xlow0 RAL0 RAL1 VSS VSS VDDP VDDP low0 sky130_fd_sc_hd__nor2_1
Xlow1 ral0_b RAL1 VSS VSS VDDP VDDP low1 sky130_fd_sc_hd__nor2_1
Xlow2 RAL0 ral1_b VSS VSS VDDP VDDP low2 sky130_fd_sc_hd__nor2_1
Xlow3 ral0_b ral1_b VSS VSS VDDP VDDP low3 sky130_fd_sc_hd__nor2_1

* predecode, high address pair gated by WLE
* Only the addressed group of four row drivers sees WLE.
Xwle_inv WLE VSS VSS VDDP VDDP wle_b sky130_fd_sc_hd__inv_1
Xhigh0 RAL2 RAL3 wle_b VSS VSS VDDP VDDP high0 sky130_fd_sc_hd__nor3_1
Xhigh1 ral2_b RAL3 wle_b VSS VSS VDDP VDDP high1 sky130_fd_sc_hd__nor3_1
Xhigh2 RAL2 ral3_b wle_b VSS VSS VDDP VDDP high2 sky130_fd_sc_hd__nor3_1
Xhigh3 ral2_b ral3_b wle_b VSS VSS VDDP VDDP high3 sky130_fd_sc_hd__nor3_1

* row select
Xsel0 low0 high0 VSS VSS VDDP VDDP wl0_b sky130_fd_sc_hd__nand2_1
Xsel1 low1 high0 VSS VSS VDDP VDDP wl1_b sky130_fd_sc_hd__nand2_1
Xsel2 low2 high0 VSS VSS VDDP VDDP wl2_b sky130_fd_sc_hd__nand2_1
Xsel3 low3 high0 VSS VSS VDDP VDDP wl3_b sky130_fd_sc_hd__nand2_1
Xsel4 low0 high1 VSS VSS VDDP VDDP wl4_b sky130_fd_sc_hd__nand2_1
Xsel5 low1 high1 VSS VSS VDDP VDDP wl5_b sky130_fd_sc_hd__nand2_1
Xsel6 low2 high1 VSS VSS VDDP VDDP wl6_b sky130_fd_sc_hd__nand2_1
Xsel7 low3 high1 VSS VSS VDDP VDDP wl7_b sky130_fd_sc_hd__nand2_1
Xsel8 low0 high2 VSS VSS VDDP VDDP wl8_b sky130_fd_sc_hd__nand2_1
Xsel9 low1 high2 VSS VSS VDDP VDDP wl9_b sky130_fd_sc_hd__nand2_1
Xsel10 low2 high2 VSS VSS VDDP VDDP wl10_b sky130_fd_sc_hd__nand2_1
Xsel11 low3 high2 VSS VSS VDDP VDDP wl11_b sky130_fd_sc_hd__nand2_1
Xsel12 low0 high3 VSS VSS VDDP VDDP wl12_b sky130_fd_sc_hd__nand2_1
Xsel13 low1 high3 VSS VSS VDDP VDDP wl13_b sky130_fd_sc_hd__nand2_1
Xsel14 low2 high3 VSS VSS VDDP VDDP wl14_b sky130_fd_sc_hd__nand2_1
Xsel15 low3 high3 VSS VSS VDDP VDDP wl15_b sky130_fd_sc_hd__nand2_1

* wordline drivers
* Each is a NOR of its select and DONE, so that DONE turns the wordline off in one gate: every gate between
* DONE and the wordline lets the bitlines fall further. The wide DONE NMOS pulls it down fast. Every
* wordline carries its own replica ports (see bk_refcol), so a driver weaker than the others only delays
* DONE for its row.
* Both PMOS are 0.84/0.15 um, so that at ss_1v40_0c the wordline is well above the ports' threshold before the
* bitlines have moved. A weaker driver left the ports near threshold when DONE fired, and their mismatch then
* spread the bitlines far enough to misread.
XMdone_p0 up0 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p0 WL0 wl0_b up0 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n0 WL0 wl0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n0 WL0 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p1 up1 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p1 WL1 wl1_b up1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n1 WL1 wl1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n1 WL1 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p2 up2 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p2 WL2 wl2_b up2 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n2 WL2 wl2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n2 WL2 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p3 up3 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p3 WL3 wl3_b up3 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n3 WL3 wl3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n3 WL3 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p4 up4 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p4 WL4 wl4_b up4 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n4 WL4 wl4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n4 WL4 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p5 up5 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p5 WL5 wl5_b up5 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n5 WL5 wl5_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n5 WL5 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p6 up6 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p6 WL6 wl6_b up6 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n6 WL6 wl6_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n6 WL6 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p7 up7 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p7 WL7 wl7_b up7 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n7 WL7 wl7_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n7 WL7 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p8 up8 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p8 WL8 wl8_b up8 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n8 WL8 wl8_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n8 WL8 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p9 up9 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p9 WL9 wl9_b up9 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n9 WL9 wl9_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n9 WL9 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p10 up10 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p10 WL10 wl10_b up10 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n10 WL10 wl10_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n10 WL10 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p11 up11 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p11 WL11 wl11_b up11 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n11 WL11 wl11_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n11 WL11 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p12 up12 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p12 WL12 wl12_b up12 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n12 WL12 wl12_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n12 WL12 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p13 up13 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p13 WL13 wl13_b up13 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n13 WL13 wl13_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n13 WL13 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p14 up14 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p14 WL14 wl14_b up14 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n14 WL14 wl14_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n14 WL14 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdone_p15 up15 DONE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMsel_p15 WL15 wl15_b up15 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMsel_n15 WL15 wl15_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdone_n15 WL15 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends bk_rowdec
