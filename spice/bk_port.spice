* bk_port: read port of one cell
.subckt bk_port G WL BL VSS

* WL device is long to slow the bitline to about 0.6 V/ns at tt, so that the wordline-off delay after DONE
* adds little swing
XMB BL WL mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.063 pd=1.42 ps=0.72

* G device stays minimum because it loads the chain output
XMG mid G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
.ends bk_port
