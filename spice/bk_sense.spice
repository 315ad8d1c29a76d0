* bk_sense: column sense latch
.subckt bk_sense VDDP VSS BL REF SAE Q

* input pair, gates only on BL and REF
* l=0.3 keeps the offset near 10 mV sigma with a small load on REF
XM1 xbl BL tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 xref REF tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tail
* A weak tail keeps the input pair near threshold, where its gain is high, and gives it time to build the
* difference before the cross-coupled pair regenerates. l=0.5 is as weak as SAE's charge allows.
XM0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled pair
* l=0.3 for less mismatch in the regenerating pair at a small gate load on obl and oref. The NMOS are
* 0.84 um wide, so that their threshold mismatch stays well inside an 80 mV read margin at fs_1v40_70c
* and ss_1v40_0c (sizing/latch_offset.py).
XM3 obl oref xbl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 oref obl xref VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 obl oref VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 oref obl VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset while SAE is low
* xbl and xref follow obl and oref up through the cross-coupled NMOS only to about a threshold below
* VDDP, and the side that fell in the last read would start the next one lower. XM9 equalizes them, so
* the latch does not lean towards its last decision, and it costs no charge from VDDP.
XM7 obl SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 oref SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 xbl SAE xref VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolation inverters
* The inverters load obl and oref alike whatever Q holds, so the hold latch's Miller charge does not
* reach obl and oref while they fall together. Their long PMOS puts the trip low, after the latch has
* resolved.
XMi1 obl_b obl VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2 obl_b obl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi3 oref_b oref VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi4 oref_b oref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold Q until the next read
* NOR latch, minimum devices. oref falls when BL is below REF and sets Q.
XMs1 sq qb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMs2 Q obl_b sq VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMs3 Q obl_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs4 Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1 sr Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMr2 qb oref_b sr VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMr3 qb oref_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr4 qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bk_sense
