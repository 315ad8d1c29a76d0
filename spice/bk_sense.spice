* bk_sense: column sense latch
.subckt bk_sense VDDP VSS BL REF SAE Q

* input pair, gates only on BL and REF
* l=0.3 keeps the offset near 10 mV sigma with a small load on REF
XM1 xbl BL tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 xref REF tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* A weak tail keeps the input pair near threshold, where its gain is high, and gives it time to build the
* difference before the cross-coupled pair regenerates. A strong tail left the decision to the cross pair's
* mismatch, which misread a 180 mV margin.
XM0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled pair
* l=0.5 for less mismatch in the regenerating pair
XM3 obl oref xbl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4 oref obl xref VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM5 obl oref VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM6 oref obl VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset while SAE is low
XM7 obl SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 oref SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 xbl SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 xref SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold Q until the next read
* oref falls when BL is below REF and sets Q
Xset oref qb VSS VSS VDDP VDDP Q sky130_fd_sc_hd__nand2_1
Xreset obl Q VSS VSS VDDP VDDP qb sky130_fd_sc_hd__nand2_1
.ends bk_sense
