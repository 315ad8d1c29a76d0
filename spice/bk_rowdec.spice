* bk_rowdec: 4 to 16 row decoder with wordline and replica drivers
.subckt bk_rowdec VDDP VSS RAL0 RAL1 RAL2 RAL3 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR

* address complements
Xinv0 RAL0 VSS VSS VDDP VDDP ral0_b sky130_fd_sc_hd__inv_1
Xinv1 RAL1 VSS VSS VDDP VDDP ral1_b sky130_fd_sc_hd__inv_1
Xinv2 RAL2 VSS VSS VDDP VDDP ral2_b sky130_fd_sc_hd__inv_1
Xinv3 RAL3 VSS VSS VDDP VDDP ral3_b sky130_fd_sc_hd__inv_1

* predecode, low and high address pairs
Xlow0 RAL0 RAL1 VSS VSS VDDP VDDP low0 sky130_fd_sc_hd__nor2_1
Xlow1 ral0_b RAL1 VSS VSS VDDP VDDP low1 sky130_fd_sc_hd__nor2_1
Xlow2 RAL0 ral1_b VSS VSS VDDP VDDP low2 sky130_fd_sc_hd__nor2_1
Xlow3 ral0_b ral1_b VSS VSS VDDP VDDP low3 sky130_fd_sc_hd__nor2_1
Xhigh0 RAL2 RAL3 VSS VSS VDDP VDDP high0 sky130_fd_sc_hd__nor2_1
Xhigh1 ral2_b RAL3 VSS VSS VDDP VDDP high1 sky130_fd_sc_hd__nor2_1
Xhigh2 RAL2 ral3_b VSS VSS VDDP VDDP high2 sky130_fd_sc_hd__nor2_1
Xhigh3 ral2_b ral3_b VSS VSS VDDP VDDP high3 sky130_fd_sc_hd__nor2_1

* row select, WLE on the input next to the output
* nand3_2 so that the wordline driver turns off quickly after WLE falls
Xsel0 WLE low0 high0 VSS VSS VDDP VDDP wl0_b sky130_fd_sc_hd__nand3_2
Xsel1 WLE low1 high0 VSS VSS VDDP VDDP wl1_b sky130_fd_sc_hd__nand3_2
Xsel2 WLE low2 high0 VSS VSS VDDP VDDP wl2_b sky130_fd_sc_hd__nand3_2
Xsel3 WLE low3 high0 VSS VSS VDDP VDDP wl3_b sky130_fd_sc_hd__nand3_2
Xsel4 WLE low0 high1 VSS VSS VDDP VDDP wl4_b sky130_fd_sc_hd__nand3_2
Xsel5 WLE low1 high1 VSS VSS VDDP VDDP wl5_b sky130_fd_sc_hd__nand3_2
Xsel6 WLE low2 high1 VSS VSS VDDP VDDP wl6_b sky130_fd_sc_hd__nand3_2
Xsel7 WLE low3 high1 VSS VSS VDDP VDDP wl7_b sky130_fd_sc_hd__nand3_2
Xsel8 WLE low0 high2 VSS VSS VDDP VDDP wl8_b sky130_fd_sc_hd__nand3_2
Xsel9 WLE low1 high2 VSS VSS VDDP VDDP wl9_b sky130_fd_sc_hd__nand3_2
Xsel10 WLE low2 high2 VSS VSS VDDP VDDP wl10_b sky130_fd_sc_hd__nand3_2
Xsel11 WLE low3 high2 VSS VSS VDDP VDDP wl11_b sky130_fd_sc_hd__nand3_2
Xsel12 WLE low0 high3 VSS VSS VDDP VDDP wl12_b sky130_fd_sc_hd__nand3_2
Xsel13 WLE low1 high3 VSS VSS VDDP VDDP wl13_b sky130_fd_sc_hd__nand3_2
Xsel14 WLE low2 high3 VSS VSS VDDP VDDP wl14_b sky130_fd_sc_hd__nand3_2
Xsel15 WLE low3 high3 VSS VSS VDDP VDDP wl15_b sky130_fd_sc_hd__nand3_2
Xsel_replica WLE VDDP VDDP VSS VSS VDDP VDDP wlr_b sky130_fd_sc_hd__nand3_2

* wordline drivers, replica driver of the same size
* inv_6 for the 16 long port gates on each wordline, about 160 fF
Xdrv0 wl0_b VSS VSS VDDP VDDP WL0 sky130_fd_sc_hd__inv_6
Xdrv1 wl1_b VSS VSS VDDP VDDP WL1 sky130_fd_sc_hd__inv_6
Xdrv2 wl2_b VSS VSS VDDP VDDP WL2 sky130_fd_sc_hd__inv_6
Xdrv3 wl3_b VSS VSS VDDP VDDP WL3 sky130_fd_sc_hd__inv_6
Xdrv4 wl4_b VSS VSS VDDP VDDP WL4 sky130_fd_sc_hd__inv_6
Xdrv5 wl5_b VSS VSS VDDP VDDP WL5 sky130_fd_sc_hd__inv_6
Xdrv6 wl6_b VSS VSS VDDP VDDP WL6 sky130_fd_sc_hd__inv_6
Xdrv7 wl7_b VSS VSS VDDP VDDP WL7 sky130_fd_sc_hd__inv_6
Xdrv8 wl8_b VSS VSS VDDP VDDP WL8 sky130_fd_sc_hd__inv_6
Xdrv9 wl9_b VSS VSS VDDP VDDP WL9 sky130_fd_sc_hd__inv_6
Xdrv10 wl10_b VSS VSS VDDP VDDP WL10 sky130_fd_sc_hd__inv_6
Xdrv11 wl11_b VSS VSS VDDP VDDP WL11 sky130_fd_sc_hd__inv_6
Xdrv12 wl12_b VSS VSS VDDP VDDP WL12 sky130_fd_sc_hd__inv_6
Xdrv13 wl13_b VSS VSS VDDP VDDP WL13 sky130_fd_sc_hd__inv_6
Xdrv14 wl14_b VSS VSS VDDP VDDP WL14 sky130_fd_sc_hd__inv_6
Xdrv15 wl15_b VSS VSS VDDP VDDP WL15 sky130_fd_sc_hd__inv_6
Xdrv_replica wlr_b VSS VSS VDDP VDDP WLR sky130_fd_sc_hd__inv_6
.ends bk_rowdec
