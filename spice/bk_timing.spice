* bk_timing: read sequencer
.subckt bk_timing VDDP VSS CLK RE RA0 RA1 RA2 RA3 DONE RAL0 RAL1 RAL2 RAL3 PCH_B WLE SAE

* clock
Xclkbuf CLK VSS VSS VDDP VDDP clk_int sky130_fd_sc_hd__clkbuf_1

* RA latched on the rising CLK
Xra_latch0 clk_int RA0 VSS VSS VDDP VDDP RAL0 sky130_fd_sc_hd__dfxtp_1
Xra_latch1 clk_int RA1 VSS VSS VDDP VDDP RAL1 sky130_fd_sc_hd__dfxtp_1
Xra_latch2 clk_int RA2 VSS VSS VDDP VDDP RAL2 sky130_fd_sc_hd__dfxtp_1
Xra_latch3 clk_int RA3 VSS VSS VDDP VDDP RAL3 sky130_fd_sc_hd__dfxtp_1

* decode settling
* The read starts one delay cell after the edge, once the latched address has passed the predecode, so
* that the previous row never sees WLE.
Xsettle clk_int VSS VSS VDDP VDDP clk_delayed sky130_fd_sc_hd__dlygate4sd3_1

* sense enable
Xdone_inv DONE VSS VSS VDDP VDDP done_b sky130_fd_sc_hd__inv_1
Xsae done_b VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__inv_2

* read in progress, from the settled decode to DONE
* RE is taken straight into this flop. A flop of its own on the rising CLK raced the delay cell at
* ss_1v40_0c, and the first read after RE rose was skipped. RE only changes on the falling CLK, so it is
* steady when the delayed clock samples it.
Xread clk_delayed RE done_b VSS VSS VDDP VDDP WLE sky130_fd_sc_hd__dfrtp_1

* precharge off from the start of the read until the latches have resolved
* DONE opens the resolve window at once and its delayed copy closes it, so the precharge comes back only
* after the latches have decided. Outside a read the bitlines, REF and the replica stay precharged.
Xresolve DONE VSS VSS VDDP VDDP done_late sky130_fd_sc_hd__dlygate4sd3_1
Xresolve_inv done_late VSS VSS VDDP VDDP done_late_b sky130_fd_sc_hd__inv_1
Xpch DONE done_late_b WLE VSS VSS VDDP VDDP PCH_B sky130_fd_sc_hd__a21o_2

.ends bk_timing
