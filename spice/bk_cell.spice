* bk_cell: generator, four amplifier stages and the read port
.subckt bk_cell VDDA VNW VSS WL BL

* generator
* 0.42/0.6 keeps about 270 mV across the PMOS at fs_1v40_70c and loads the previous node less than 0.7
XP0 n0 n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Four 3/0.5 fingers in S D S D S, two drains shared. The Vgs = 0 leak per um peaks near
* L = 0.5 and 3 um fingers, and sharing the drains halves the junction area per um of leak.
* Each NMOS is one kit device with mult=4 m=4 and the fingers' junctions averaged: the same width bin,
* a mismatch draw scaled as for the four fingers' sum, and a quarter of the devices a time point.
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

* wire loads, equal on the compared nodes, as extracted from the drawn tile
Cwire_n0 n0 VSS 1.7f
Cwire_n1 n1 VSS 1.7f
Cwire_n2 n2 VSS 1.7f
Cwire_n3 n3 VSS 1.7f
Cwire_n4 n4 VSS 1.9f

* read port
Xport n4 WL BL VSS bk_port
.ends bk_cell
