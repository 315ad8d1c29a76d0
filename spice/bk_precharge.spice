* bk_precharge: bitline precharge
.subckt bk_precharge VDDP PCH_B BL

* Minimum, because the precharge holds from the end of one read to the start of the next and so has most
* of a cycle to restore 0.4 V on about 30 fF, while its gate loads PCH_B on every read.
XMP BL PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bk_precharge
