* bk_port: two-transistor read port of one PUF cell
.subckt bk_port G WL BL VSS
* provisional sizes, set by the read path sizing
XMB BL WL mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.4 ps=0.7
XMG mid G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.4
.ends bk_port
