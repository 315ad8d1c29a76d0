* bk_port: read port of one cell
.subckt bk_port G WL BL VSS

* WL device l=0.5 puts a sixth of the first cut's gate charge on every wordline, and with the slow wordline
* rise a read still ends with a bitline read as 1 about 0.25 V down
XMB BL WL mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72

* G device stays minimum because it loads the chain output
XMG mid G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
.ends bk_port
