* bk_timing: read sequencer
.subckt bk_timing VDDP VSS CLK RE RA0 RA1 RA2 RA3 DONE REF RAL0 RAL1 RAL2 RAL3 PCH_B WLE SAE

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

* replica sense latch
* A copy of the column latch that compares REF with VDDP, as a column reading 0 does, and so resolves
* with the columns. The precharge waits for it: returning while the latches were still deciding pulled
* the bitlines and REF apart through the precharge gates and turned 0s into 1s. Both its outputs are
* watched, so a replica that resolves the wrong way still ends the read.
XMr1 rxbl VDDP rtail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr2 rxref REF rtail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr0 rtail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr3 robl roref rxbl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr4 roref robl rxref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr5 robl roref VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr6 roref robl VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr7 robl SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr8 roref SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr9 rxbl SAE rxref VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge off from the start of the read until the replica latch has resolved
* Outside a read the bitlines, REF and the replica bitline stay precharged. DONE falls only once the
* precharge has restored the replica bitline, so it is low before the replica latch resets.
Xpch robl roref DONE WLE VSS VSS VDDP VDDP PCH_B sky130_fd_sc_hd__a31o_2

.ends bk_timing
