* bk_precharge: bitline precharge
.subckt bk_precharge VDDP PCH_B BL

* restores a 1 V swing on 30 fF in about 1 ns at ss_1v40_0c
XMP BL PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bk_precharge
