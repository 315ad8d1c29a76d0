* bk_refcol: replica bitline with its DONE detector, and the reference line
.subckt bk_refcol VDDP VSS PCH_B WLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 REF DONE

* replica bitline and replica wordline
* WLR is loaded exactly like a wordline: 24 port gates (16 on the replica bitline and eight for the
* reference ports) and a wordline's wire, and bk_rowdec drives it with a wordline's driver, so WLR rises
* with the addressed wordline whatever the drawn wordline load. The replica bitline has a bitline's 16
* ports and wire, and six of them discharge it, so it falls six times as fast as a bitline read as 1.
* Ports that share their gate and drain nets are simulated as one kit device with mult and m, which keeps
* each port's width bin, scales the mismatch draw as for their sum and costs the simulator one device.
* six discharging ports
XMreplica_wl rbl WLR replica_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMreplica_g replica_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
* ten idle ports
XMreplica_idle_wl rbl WLR replica_idle_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=10 m=10
XMreplica_idle_g replica_idle_mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=10 m=10
* gate load of a wordline's eight reference ports
XMreplica_dummy_wl VDDP WLR replica_dummy_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMreplica_dummy_g replica_dummy_mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
Xreplica_pre VDDP PCH_B rbl bk_precharge

* DONE detector
* Three stages: a first inverter whose wide PMOS puts its trip high and which sees only a small load, so it
* switches while the replica has fallen a few hundred mV, then a last stage whose wide PMOS drives DONE's
* load of 17 wordline drivers and its wire. The NMOS devices only reset the chain during the precharge.
XMd1p trip rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1n trip rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2p trip_b trip VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2n trip_b trip VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3p DONE trip_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3n DONE trip_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference line
* REF carries 16 latch inputs, so it is built as 16 bitlines in one: the wire and port junctions of 16
* bitlines, and eight ports with their gates high on every wordline. REF then falls at half the rate of a
* bitline read as 1 on the same wordline, however fast that wordline rises, and the charge that every latch
* input kicks into its line when SAE fires moves REF and a bitline by the same voltage. The wire is drawn
* as dummy bitline wire, so that it tracks the bitlines over the corners. The replica sense latch in
* bk_timing adds a 17th input, so SAE kicks REF a sixteenth further than a bitline.
* eight ports on every wordline
XMref0_wl REF WL0 ref0_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref0_g ref0_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref1_wl REF WL1 ref1_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref1_g ref1_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref2_wl REF WL2 ref2_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref2_g ref2_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref3_wl REF WL3 ref3_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref3_g ref3_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref4_wl REF WL4 ref4_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref4_g ref4_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref5_wl REF WL5 ref5_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref5_g ref5_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref6_wl REF WL6 ref6_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref6_g ref6_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref7_wl REF WL7 ref7_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref7_g ref7_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref8_wl REF WL8 ref8_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref8_g ref8_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref9_wl REF WL9 ref9_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref9_g ref9_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref10_wl REF WL10 ref10_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref10_g ref10_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref11_wl REF WL11 ref11_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref11_g ref11_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref12_wl REF WL12 ref12_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref12_g ref12_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref13_wl REF WL13 ref13_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref13_g ref13_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref14_wl REF WL14 ref14_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref14_g ref14_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
XMref15_wl REF WL15 ref15_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=8 m=8
XMref15_g ref15_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=8 m=8
* junctions of the 128 other port positions, 16 devices of eight
XMref_idle REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36 mult=16 m=16
* four precharge devices, since REF falls only half as far as a bitline and has the rest of the cycle
Xref_pre0 VDDP PCH_B REF bk_precharge
Xref_pre1 VDDP PCH_B REF bk_precharge
Xref_pre2 VDDP PCH_B REF bk_precharge
Xref_pre3 VDDP PCH_B REF bk_precharge

* wire loads
* WLR has the 60 fF of wordline wire extracted from the drawn tile (WORDLINE_WIRE_FF in gen_array.py).
Cwire_rbl rbl VSS 21f
Cwire_ref REF VSS 336f
Cwire_wlr WLR VSS 60f
.ends bk_refcol
