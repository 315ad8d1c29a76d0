* bk_refcol: replica bitline with its DONE detector, and the reference line
.subckt bk_refcol VDDP VSS PCH_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 REF DONE

* replica bitline
* Every wordline carries six replica ports on the replica bitline, so DONE trips on the addressed
* wordline's own rise, and a row whose driver is weak by mismatch reads later with the same swing.
* Adjacent rows share their replica drains, which halves each port's drain junction on the replica
* bitline. Its 96 ports make it about twice a bitline's load, so it falls about three times as fast as a
* bitline read as 1. Ports that share their gate and drain nets are simulated as one kit device with mult
* and m, which keeps each port's width bin, scales the mismatch draw as for their sum and costs the
* simulator one device.
XMreplica0_wl rbl WL0 replica0_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica0_g replica0_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica1_wl rbl WL1 replica1_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica1_g replica1_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica2_wl rbl WL2 replica2_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica2_g replica2_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica3_wl rbl WL3 replica3_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica3_g replica3_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica4_wl rbl WL4 replica4_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica4_g replica4_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica5_wl rbl WL5 replica5_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica5_g replica5_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica6_wl rbl WL6 replica6_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica6_g replica6_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica7_wl rbl WL7 replica7_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica7_g replica7_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica8_wl rbl WL8 replica8_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica8_g replica8_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica9_wl rbl WL9 replica9_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica9_g replica9_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica10_wl rbl WL10 replica10_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica10_g replica10_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica11_wl rbl WL11 replica11_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica11_g replica11_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica12_wl rbl WL12 replica12_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica12_g replica12_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica13_wl rbl WL13 replica13_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica13_g replica13_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica14_wl rbl WL14 replica14_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica14_g replica14_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMreplica15_wl rbl WL15 replica15_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 as=0.063 pd=0.71 ps=0.72 mult=6 m=6
XMreplica15_g replica15_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
* three precharge devices, since the replica bitline falls to ground and DONE waits for its restore
Xreplica_pre0 VDDP PCH_B rbl bk_precharge
Xreplica_pre1 VDDP PCH_B rbl bk_precharge
Xreplica_pre2 VDDP PCH_B rbl bk_precharge

* DONE detector
* Three stages: a first inverter whose wide PMOS puts its trip high and which sees only a small load, so it
* switches early in the replica's fall, then a last stage whose wide PMOS drives DONE's
* load of 16 wordline drivers and its wire. The NMOS devices only reset the chain during the precharge.
XMd1p trip rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1n trip rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2p trip_b trip VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2n trip_b trip VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3p DONE trip_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3n DONE trip_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference line
* REF carries 16 latch inputs, so it is built as 16 bitlines in one: the wire and port junctions of 16
* bitlines, and six ports with their gates high on every wordline. REF then falls at 3/8 of the rate of a
* bitline read as 1 on the same wordline, however fast that wordline rises. That leaves a 1 more room
* than a 0, because the ports' mismatch spreads the bitlines read as 1 while a 0 barely moves. The charge
* that every latch input kicks into its line when SAE fires moves REF and a bitline by the same voltage.
* The wire is drawn as dummy bitline wire, so that it tracks the bitlines over the corners. The replica
* sense latch in bk_timing adds a 17th input, so SAE kicks REF a sixteenth further than a bitline.
* six ports on every wordline
XMref0_wl REF WL0 ref0_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref0_g ref0_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref1_wl REF WL1 ref1_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref1_g ref1_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref2_wl REF WL2 ref2_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref2_g ref2_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref3_wl REF WL3 ref3_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref3_g ref3_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref4_wl REF WL4 ref4_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref4_g ref4_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref5_wl REF WL5 ref5_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref5_g ref5_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref6_wl REF WL6 ref6_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref6_g ref6_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref7_wl REF WL7 ref7_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref7_g ref7_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref8_wl REF WL8 ref8_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref8_g ref8_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref9_wl REF WL9 ref9_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref9_g ref9_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref10_wl REF WL10 ref10_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref10_g ref10_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref11_wl REF WL11 ref11_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref11_g ref11_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref12_wl REF WL12 ref12_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref12_g ref12_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref13_wl REF WL13 ref13_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref13_g ref13_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref14_wl REF WL14 ref14_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref14_g ref14_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMref15_wl REF WL15 ref15_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMref15_g ref15_mid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
* junctions of the 160 other port positions, 20 devices of eight
XMref_idle REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36 mult=20 m=20
* four precharge devices, since REF falls less than half as far as a bitline and has the rest of the cycle
Xref_pre0 VDDP PCH_B REF bk_precharge
Xref_pre1 VDDP PCH_B REF bk_precharge
Xref_pre2 VDDP PCH_B REF bk_precharge
Xref_pre3 VDDP PCH_B REF bk_precharge

* wire loads
Cwire_rbl rbl VSS 21f
Cwire_ref REF VSS 336f
.ends bk_refcol
