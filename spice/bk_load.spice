* bk_load: static current of 16 cells that a bench leaves out
.subckt bk_load VDDA VSS
* One pair of the cell's device types stands for the 80 pairs of 16 cells. The wide lvt leaks about three
* times as much per um as the cell's 1 um device, so it is 27 um rather than 80 um, which matches 16 cells
* at tt and reads high at ff_1v95_70c. Sized against the stand-in pair (nfet_01v8_lvt 1/0.15 under
* pfet_01v8 0.42/1). The PMOS body is on VDDA because the block has no VNW port.
XMP mid mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.34 l=1 ad=3.29 as=3.29 pd=23.26 ps=23.26
XMN mid VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
.ends bk_load
