* bk_refcol: replica bitline with its DONE detector, and the reference line
.subckt bk_refcol VDDP VSS PCH_B WLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 REF DONE

* replica bitline and replica wordline
* WLR is loaded exactly like a wordline: 24 port gates (16 on the replica bitline and eight for the
* reference ports) and a wordline's wire, and bk_rowdec drives it with a wordline's driver, so WLR rises
* with the addressed wordline whatever the drawn wordline load. The replica bitline has a bitline's 16
* ports and wire, and six of them discharge it, so it falls six times as fast as a bitline read as 1.
Xreplica0 VDDP WLR rbl VSS bk_port
Xreplica1 VDDP WLR rbl VSS bk_port
Xreplica2 VDDP WLR rbl VSS bk_port
Xreplica3 VDDP WLR rbl VSS bk_port
Xreplica4 VDDP WLR rbl VSS bk_port
Xreplica5 VDDP WLR rbl VSS bk_port
Xreplica_idle0 VSS WLR rbl VSS bk_port
Xreplica_idle8 VSS WLR rbl VSS bk_port
Xreplica_idle9 VSS WLR rbl VSS bk_port
Xreplica_idle1 VSS WLR rbl VSS bk_port
Xreplica_idle2 VSS WLR rbl VSS bk_port
Xreplica_idle3 VSS WLR rbl VSS bk_port
Xreplica_idle4 VSS WLR rbl VSS bk_port
Xreplica_idle5 VSS WLR rbl VSS bk_port
Xreplica_idle6 VSS WLR rbl VSS bk_port
Xreplica_idle7 VSS WLR rbl VSS bk_port
* gate load of a wordline's eight reference ports
Xreplica_dummy0 VSS WLR VDDP VSS bk_port
Xreplica_dummy1 VSS WLR VDDP VSS bk_port
Xreplica_dummy2 VSS WLR VDDP VSS bk_port
Xreplica_dummy3 VSS WLR VDDP VSS bk_port
Xreplica_dummy4 VSS WLR VDDP VSS bk_port
Xreplica_dummy5 VSS WLR VDDP VSS bk_port
Xreplica_dummy6 VSS WLR VDDP VSS bk_port
Xreplica_dummy7 VSS WLR VDDP VSS bk_port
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
Xref0_0 VDDP WL0 REF VSS bk_port
Xref0_1 VDDP WL0 REF VSS bk_port
Xref0_2 VDDP WL0 REF VSS bk_port
Xref0_3 VDDP WL0 REF VSS bk_port
Xref0_4 VDDP WL0 REF VSS bk_port
Xref0_5 VDDP WL0 REF VSS bk_port
Xref0_6 VDDP WL0 REF VSS bk_port
Xref0_7 VDDP WL0 REF VSS bk_port
Xref1_0 VDDP WL1 REF VSS bk_port
Xref1_1 VDDP WL1 REF VSS bk_port
Xref1_2 VDDP WL1 REF VSS bk_port
Xref1_3 VDDP WL1 REF VSS bk_port
Xref1_4 VDDP WL1 REF VSS bk_port
Xref1_5 VDDP WL1 REF VSS bk_port
Xref1_6 VDDP WL1 REF VSS bk_port
Xref1_7 VDDP WL1 REF VSS bk_port
Xref2_0 VDDP WL2 REF VSS bk_port
Xref2_1 VDDP WL2 REF VSS bk_port
Xref2_2 VDDP WL2 REF VSS bk_port
Xref2_3 VDDP WL2 REF VSS bk_port
Xref2_4 VDDP WL2 REF VSS bk_port
Xref2_5 VDDP WL2 REF VSS bk_port
Xref2_6 VDDP WL2 REF VSS bk_port
Xref2_7 VDDP WL2 REF VSS bk_port
Xref3_0 VDDP WL3 REF VSS bk_port
Xref3_1 VDDP WL3 REF VSS bk_port
Xref3_2 VDDP WL3 REF VSS bk_port
Xref3_3 VDDP WL3 REF VSS bk_port
Xref3_4 VDDP WL3 REF VSS bk_port
Xref3_5 VDDP WL3 REF VSS bk_port
Xref3_6 VDDP WL3 REF VSS bk_port
Xref3_7 VDDP WL3 REF VSS bk_port
Xref4_0 VDDP WL4 REF VSS bk_port
Xref4_1 VDDP WL4 REF VSS bk_port
Xref4_2 VDDP WL4 REF VSS bk_port
Xref4_3 VDDP WL4 REF VSS bk_port
Xref4_4 VDDP WL4 REF VSS bk_port
Xref4_5 VDDP WL4 REF VSS bk_port
Xref4_6 VDDP WL4 REF VSS bk_port
Xref4_7 VDDP WL4 REF VSS bk_port
Xref5_0 VDDP WL5 REF VSS bk_port
Xref5_1 VDDP WL5 REF VSS bk_port
Xref5_2 VDDP WL5 REF VSS bk_port
Xref5_3 VDDP WL5 REF VSS bk_port
Xref5_4 VDDP WL5 REF VSS bk_port
Xref5_5 VDDP WL5 REF VSS bk_port
Xref5_6 VDDP WL5 REF VSS bk_port
Xref5_7 VDDP WL5 REF VSS bk_port
Xref6_0 VDDP WL6 REF VSS bk_port
Xref6_1 VDDP WL6 REF VSS bk_port
Xref6_2 VDDP WL6 REF VSS bk_port
Xref6_3 VDDP WL6 REF VSS bk_port
Xref6_4 VDDP WL6 REF VSS bk_port
Xref6_5 VDDP WL6 REF VSS bk_port
Xref6_6 VDDP WL6 REF VSS bk_port
Xref6_7 VDDP WL6 REF VSS bk_port
Xref7_0 VDDP WL7 REF VSS bk_port
Xref7_1 VDDP WL7 REF VSS bk_port
Xref7_2 VDDP WL7 REF VSS bk_port
Xref7_3 VDDP WL7 REF VSS bk_port
Xref7_4 VDDP WL7 REF VSS bk_port
Xref7_5 VDDP WL7 REF VSS bk_port
Xref7_6 VDDP WL7 REF VSS bk_port
Xref7_7 VDDP WL7 REF VSS bk_port
Xref8_0 VDDP WL8 REF VSS bk_port
Xref8_1 VDDP WL8 REF VSS bk_port
Xref8_2 VDDP WL8 REF VSS bk_port
Xref8_3 VDDP WL8 REF VSS bk_port
Xref8_4 VDDP WL8 REF VSS bk_port
Xref8_5 VDDP WL8 REF VSS bk_port
Xref8_6 VDDP WL8 REF VSS bk_port
Xref8_7 VDDP WL8 REF VSS bk_port
Xref9_0 VDDP WL9 REF VSS bk_port
Xref9_1 VDDP WL9 REF VSS bk_port
Xref9_2 VDDP WL9 REF VSS bk_port
Xref9_3 VDDP WL9 REF VSS bk_port
Xref9_4 VDDP WL9 REF VSS bk_port
Xref9_5 VDDP WL9 REF VSS bk_port
Xref9_6 VDDP WL9 REF VSS bk_port
Xref9_7 VDDP WL9 REF VSS bk_port
Xref10_0 VDDP WL10 REF VSS bk_port
Xref10_1 VDDP WL10 REF VSS bk_port
Xref10_2 VDDP WL10 REF VSS bk_port
Xref10_3 VDDP WL10 REF VSS bk_port
Xref10_4 VDDP WL10 REF VSS bk_port
Xref10_5 VDDP WL10 REF VSS bk_port
Xref10_6 VDDP WL10 REF VSS bk_port
Xref10_7 VDDP WL10 REF VSS bk_port
Xref11_0 VDDP WL11 REF VSS bk_port
Xref11_1 VDDP WL11 REF VSS bk_port
Xref11_2 VDDP WL11 REF VSS bk_port
Xref11_3 VDDP WL11 REF VSS bk_port
Xref11_4 VDDP WL11 REF VSS bk_port
Xref11_5 VDDP WL11 REF VSS bk_port
Xref11_6 VDDP WL11 REF VSS bk_port
Xref11_7 VDDP WL11 REF VSS bk_port
Xref12_0 VDDP WL12 REF VSS bk_port
Xref12_1 VDDP WL12 REF VSS bk_port
Xref12_2 VDDP WL12 REF VSS bk_port
Xref12_3 VDDP WL12 REF VSS bk_port
Xref12_4 VDDP WL12 REF VSS bk_port
Xref12_5 VDDP WL12 REF VSS bk_port
Xref12_6 VDDP WL12 REF VSS bk_port
Xref12_7 VDDP WL12 REF VSS bk_port
Xref13_0 VDDP WL13 REF VSS bk_port
Xref13_1 VDDP WL13 REF VSS bk_port
Xref13_2 VDDP WL13 REF VSS bk_port
Xref13_3 VDDP WL13 REF VSS bk_port
Xref13_4 VDDP WL13 REF VSS bk_port
Xref13_5 VDDP WL13 REF VSS bk_port
Xref13_6 VDDP WL13 REF VSS bk_port
Xref13_7 VDDP WL13 REF VSS bk_port
Xref14_0 VDDP WL14 REF VSS bk_port
Xref14_1 VDDP WL14 REF VSS bk_port
Xref14_2 VDDP WL14 REF VSS bk_port
Xref14_3 VDDP WL14 REF VSS bk_port
Xref14_4 VDDP WL14 REF VSS bk_port
Xref14_5 VDDP WL14 REF VSS bk_port
Xref14_6 VDDP WL14 REF VSS bk_port
Xref14_7 VDDP WL14 REF VSS bk_port
Xref15_0 VDDP WL15 REF VSS bk_port
Xref15_1 VDDP WL15 REF VSS bk_port
Xref15_2 VDDP WL15 REF VSS bk_port
Xref15_3 VDDP WL15 REF VSS bk_port
Xref15_4 VDDP WL15 REF VSS bk_port
Xref15_5 VDDP WL15 REF VSS bk_port
Xref15_6 VDDP WL15 REF VSS bk_port
Xref15_7 VDDP WL15 REF VSS bk_port
* junctions of the 128 other port positions, eight to a device
XMref_idle0 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle1 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle2 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle3 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle4 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle5 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle6 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle7 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle8 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle9 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle10 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle11 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle12 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle13 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle14 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
XMref_idle15 REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.976 pd=11.36 ps=11.36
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
