* bk_load: static current of 16 cells that a bench leaves out
.subckt bk_load VDDA VNW VSS
* One pair of the cell's device types stands for the 80 pairs of 16 cells. Each device is 80 times
* the cell's device width (the NMOS four 3 um fingers), and its junctions are 80 times the cell's.
XMP mid mid VDDA VNW sky130_fd_pr__pfet_01v8 w=33.6 l=0.6 ad=9.76 as=9.76 pd=113.6 ps=113.6
XMN mid VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 ad=134.4 as=206.4 pd=1049.6 ps=1577.6

* dummy gates, 48 of them, with their junctions on VDDA and gates on the pair's node
XMD VDDA mid VDDA VNW sky130_fd_pr__pfet_01v8 w=20.16 l=0.6 ad=5.856 as=5.856 pd=68.16 ps=68.16
.ends bk_load
