* bk_header: sleep header for the array and the periphery
.subckt bk_header VDD EN VDDA VDDP VSS

* driver
* hvt pull-up so that an EN 0.35 V below VDD still leaves it off while awake
XMDP gate EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMDN gate EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* array leg
* two 5 um fingers would carry 30 uA of cell current at ff_1v95_70c with under 15 mV of drop
* l=0.25 keeps each finger out of the minimum-length leakage and bin spread
XMA0 VDDA gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA1 VDDA gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* array clamp
* Holds VDDA at ground in sleep. Left floating, VDDA sits at 0.3 to 0.56 V on n-well leakage and the chains
* settle into a low-supply state, from which the wake-up took 14 and 25 ms at tt_1v80_27c (5.7 and 7.5 ms clamped).
XMC VDDA gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* periphery leg
* eight 5 um fingers hold 45 uA of read current to about 14 mV of drop at ss_1v40_0c
XMP0 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP6 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP7 VDDP gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* periphery decoupling
* 9 pF. A whole cycle's read charge drawn in 2 ns dips VDDP by about 70 mV at ss_1v40_0c.
XC0 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bk_header
