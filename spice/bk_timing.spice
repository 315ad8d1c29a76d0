* bk_timing: read sequencer
.subckt bk_timing VDDP VSS CLK RE RA0 RA1 RA2 RA3 DONE RAL0 RAL1 RAL2 RAL3 PCH_B WLE SAE

* clock
Xclkbuf CLK VSS VSS VDDP VDDP clk_int sky130_fd_sc_hd__clkbuf_2

* RE and RA latched on the rising CLK
Xre_latch clk_int RE VSS VSS VDDP VDDP re_latched sky130_fd_sc_hd__dfxtp_1
Xra_latch0 clk_int RA0 VSS VSS VDDP VDDP RAL0 sky130_fd_sc_hd__dfxtp_1
Xra_latch1 clk_int RA1 VSS VSS VDDP VDDP RAL1 sky130_fd_sc_hd__dfxtp_1
Xra_latch2 clk_int RA2 VSS VSS VDDP VDDP RAL2 sky130_fd_sc_hd__dfxtp_1
Xra_latch3 clk_int RA3 VSS VSS VDDP VDDP RAL3 sky130_fd_sc_hd__dfxtp_1

* precharge window
* The delay cells slow down at ss_1v40_0c together with the precharge devices, so the window follows the precharge.
Xdelay0 clk_int VSS VSS VDDP VDDP clk_delay0 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay1 clk_delay0 VSS VSS VDDP VDDP clk_delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 clk_delay1 VSS VSS VDDP VDDP clk_delayed sky130_fd_sc_hd__dlygate4sd3_1
Xdelay_inv clk_delayed VSS VSS VDDP VDDP clk_delayed_b sky130_fd_sc_hd__inv_1
Xwindow clk_int clk_delayed_b VSS VSS VDDP VDDP window_b sky130_fd_sc_hd__nand2_1

* bitlines stay precharged between reads
Xpch re_latched window_b VSS VSS VDDP VDDP pch_int sky130_fd_sc_hd__and2_1
Xpch_drv pch_int VSS VSS VDDP VDDP PCH_B sky130_fd_sc_hd__buf_4

* wordline enable, set at the end of the window and cleared by DONE
* DONE drives WLE low through one gate, because every gate delay here lets the bitlines fall further.
* The flop's reset only keeps WLE low once DONE falls again in the next precharge.
Xdone_inv DONE VSS VSS VDDP VDDP done_b sky130_fd_sc_hd__inv_1
Xread clk_delayed re_latched done_b VSS VSS VDDP VDDP reading sky130_fd_sc_hd__dfrtp_1
Xwle DONE reading VSS VSS VDDP VDDP WLE sky130_fd_sc_hd__nor2b_4

* sense enable
Xsae_drv DONE VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__buf_8
.ends bk_timing
