* bk_tile4: 4 by 4 tile of PUF cells (written by spice/gen_tile.py, do not edit)

* cell, devices only; the drawn tile carries its own wires
.subckt bk_cell VDDA VNW VSS WL BL

* generator
* 0.42/0.6 keeps about 270 mV across the PMOS at fs_1v40_70c and loads the previous node less than 0.7
XP0 n0 n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Four 3/0.5 fingers in S D S D S, two drains shared. The Vgs = 0 leak per um peaks near
* L = 0.5 and 3 um fingers, and sharing the drains halves the junction area per um of leak.
XN0 n0 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.42 as=0.645 pd=3.28 ps=4.93 mult=4 m=4

* first stage, drawn like the generator beside it
XP1 n1 n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 n1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.42 as=0.645 pd=3.28 ps=4.93 mult=4 m=4

* stage 2
XP2 n2 n1 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.42 as=0.645 pd=3.28 ps=4.93 mult=4 m=4

* stage 3
XP3 n3 n2 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 n3 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.42 as=0.645 pd=3.28 ps=4.93 mult=4 m=4

* stage 4
XP4 n4 n3 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 n4 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.42 as=0.645 pd=3.28 ps=4.93 mult=4 m=4

* dummy gates
* n1, n2 and n3 each carry one more PMOS gate drawn like XP1, so that every chain node sees the two gates
* that n0 sees. At wake the generator and the first stage then charge equal loads and the chain starts near
* balance, which a MIM on n0 alone had broken (n1 ran 300 to 450 mV past its switching point).
XD1 VDDA n1 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 VDDA n2 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3 VDDA n3 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read port
Xport n4 WL BL VSS bk_port
.ends bk_cell

.subckt bk_port G WL BL VSS

* WL device l=0.5 puts a sixth of the first cut's gate charge on every wordline, and with the slow wordline
* rise a read still ends with a bitline read as 1 about 0.25 V down
XMB BL WL mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72

* G device stays minimum because it loads the chain output
XMG mid G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
.ends bk_port

.subckt bk_tile4 VDDA VNW VSS WL0 WL1 WL2 WL3 BL0 BL1 BL2 BL3
Xcell_0_0 VDDA VNW VSS WL0 BL0 bk_cell
Xcell_0_1 VDDA VNW VSS WL0 BL1 bk_cell
Xcell_0_2 VDDA VNW VSS WL0 BL2 bk_cell
Xcell_0_3 VDDA VNW VSS WL0 BL3 bk_cell
Xcell_1_0 VDDA VNW VSS WL1 BL0 bk_cell
Xcell_1_1 VDDA VNW VSS WL1 BL1 bk_cell
Xcell_1_2 VDDA VNW VSS WL1 BL2 bk_cell
Xcell_1_3 VDDA VNW VSS WL1 BL3 bk_cell
Xcell_2_0 VDDA VNW VSS WL2 BL0 bk_cell
Xcell_2_1 VDDA VNW VSS WL2 BL1 bk_cell
Xcell_2_2 VDDA VNW VSS WL2 BL2 bk_cell
Xcell_2_3 VDDA VNW VSS WL2 BL3 bk_cell
Xcell_3_0 VDDA VNW VSS WL3 BL0 bk_cell
Xcell_3_1 VDDA VNW VSS WL3 BL1 bk_cell
Xcell_3_2 VDDA VNW VSS WL3 BL2 bk_cell
Xcell_3_3 VDDA VNW VSS WL3 BL3 bk_cell
.ends bk_tile4
