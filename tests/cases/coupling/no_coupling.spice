* two cells of a 1 by 2 tile, values chosen for the coupling tests
.subckt bk_tile4 VDDA VNW VSS WL0 BL0 BL1
X0 xcell_0_0_n0 xcell_0_0_n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
X1 xcell_0_0_n1 xcell_0_0_n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
X2 xcell_0_1_n0 xcell_0_1_n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
X3 xcell_0_1_n1 xcell_0_1_n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
Cw4 BL0 VSS 2.8e-15
.ends bk_tile4
