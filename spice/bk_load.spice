* bk_load: static current of 16 cells that a bench leaves out
.subckt bk_load VDDA VNW VSS
* One pair of the cell's device types, each 80 times the cell's width, stands for the 80 pairs of 16 cells
* (within 0.94 to 1.4 of them over the corners).
XMP mid mid VDDA VNW sky130_fd_pr__pfet_01v8 w=33.6 l=0.7 ad=9.744 as=9.744 pd=67.78 ps=67.78
XMN mid VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
.ends bk_load
