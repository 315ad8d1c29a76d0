* bk_cell: generator, four amplifier stages and the read port
.subckt bk_cell VDDA VNW VSS WL BL

* generator
* 0.42/0.7 keeps 240 mV across the PMOS at fs_1v40_70c with the shortest gate that does
XP0 n0 n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 3/0.5 leaks the most per fF of drain among the lengths that give a stage gain above 50
XN0 n0 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* first stage, drawn like the generator beside it
* same sizes as the generator so that only mismatch sets the bit
XP1 n1 n0 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* same sizes as the generator
XN1 n1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stages 2 to 4
* identical pairs, so every stage switches at the generator's voltage
XP2 n2 n1 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* identical pair
XN2 n2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* identical pair
XP3 n3 n2 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* identical pair
XN3 n3 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* identical pair
XP4 n4 n3 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* identical pair
XN4 n4 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* first-node capacitor, top plate on n0
* The return is VSS so that at wake-up the diode-connected generator charges n0 from below with its
* full PMOS current. Returned to VDDA, n0 would jump with the supply and fall back at the leak current.
XC0 n0 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wire loads
Cwire_n0 n0 VSS 0.3f
Cwire_n1 n1 VSS 0.2f
Cwire_n2 n2 VSS 0.2f
Cwire_n3 n3 VSS 0.2f
Cwire_n4 n4 VSS 0.3f

* read port
Xport n4 WL BL VSS bk_port
.ends bk_cell
