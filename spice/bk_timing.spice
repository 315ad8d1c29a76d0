* bk_timing: read sequencer
.subckt bk_timing VDDP VSS CLK RE RA0 RA1 RA2 RA3 DONE REF RAL0 RAL1 RAL2 RAL3 PCH_B WLE SAE

* clock
Xclkbuf CLK VSS VSS VDDP VDDP clk_int sky130_fd_sc_hd__clkbuf_1

* row address
* The latches follow RA while no read is in progress and hold it from WLE to the end of the read. RA
* changes only on the falling CLK, so the decode has settled long before the rising CLK raises WLE, and a
* read at ss_1v40_0c that runs past the falling CLK keeps its row. Latches in place of flops on the clock,
* and no settle delay, save about 3 uA of read current.
Xra_latch0 RA0 WLE VSS VSS VDDP VDDP RAL0 sky130_fd_sc_hd__dlxtn_1
Xra_latch1 RA1 WLE VSS VSS VDDP VDDP RAL1 sky130_fd_sc_hd__dlxtn_1
Xra_latch2 RA2 WLE VSS VSS VDDP VDDP RAL2 sky130_fd_sc_hd__dlxtn_1
Xra_latch3 RA3 WLE VSS VSS VDDP VDDP RAL3 sky130_fd_sc_hd__dlxtn_1

* sense enable
Xdone_inv DONE VSS VSS VDDP VDDP done_b sky130_fd_sc_hd__inv_1
Xsae done_b VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__inv_2

* read in progress, from the rising CLK to SAE
* RE changes only on the falling CLK, so it is steady when the clock samples it. The flop is reset from SAE
* rather than DONE, so WLE falls only after SAE has risen and the precharge term below takes over.
Xsae_inv SAE VSS VSS VDDP VDDP sae_b sky130_fd_sc_hd__inv_1
Xread clk_int RE sae_b VSS VSS VDDP VDDP WLE sky130_fd_sc_hd__dfrtp_1

* replica sense latch
* A copy of the column latch that compares REF with VDDP, as a column reading 0 does, and so resolves
* with the columns. The precharge waits for it, because a precharge that returns while the latches are
* still deciding pulls the bitlines and REF apart through its gates. Both its outputs are watched, so a
* replica that resolves the wrong way still ends the read.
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
* precharge has restored the replica bitline, so the hold term ends before SAE falls and the replica latch
* resets. The term takes SAE as well as DONE, so a DONE left near mid-rail with SAE low can't hold the
* precharge off by itself.
Xpch robl roref SAE DONE WLE VSS VSS VDDP VDDP PCH_B sky130_fd_sc_hd__a41o_2

.ends bk_timing
