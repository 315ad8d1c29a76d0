* bk_refcol: replica bitline with its DONE detector, and the reference line
.subckt bk_refcol VDDP VSS PCH_B WLR REF DONE

* replica bitline, six full ports in parallel
* An inverter on VDDP cannot trip only 250 mV below the rail. Six copies bring the replica down to the
* detector's trip, about VDDP/2, while a bitline read as 1 has fallen about a sixth as far.
Xreplica0 VDDP WLR rbl VSS bk_port
Xreplica1 VDDP WLR rbl VSS bk_port
Xreplica2 VDDP WLR rbl VSS bk_port
Xreplica3 VDDP WLR rbl VSS bk_port
Xreplica4 VDDP WLR rbl VSS bk_port
Xreplica5 VDDP WLR rbl VSS bk_port

* replica bitline, idle ports
Xreplica_idle0 VSS VSS rbl VSS bk_port
Xreplica_idle1 VSS VSS rbl VSS bk_port
Xreplica_idle2 VSS VSS rbl VSS bk_port
Xreplica_idle3 VSS VSS rbl VSS bk_port
Xreplica_idle4 VSS VSS rbl VSS bk_port
Xreplica_idle5 VSS VSS rbl VSS bk_port
Xreplica_idle6 VSS VSS rbl VSS bk_port
Xreplica_idle7 VSS VSS rbl VSS bk_port
Xreplica_idle8 VSS VSS rbl VSS bk_port
Xreplica_idle9 VSS VSS rbl VSS bk_port

* replica precharge, full swing
Xreplica_pre0 VDDP PCH_B rbl bk_precharge
Xreplica_pre1 VDDP PCH_B rbl bk_precharge

* DONE detector, trip near VDDP/2
XMdp DONE rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XMdn DONE rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference port, falls at half the bitline rate with the 16 latch inputs on REF
XMrb REF WLR refmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMrg refmid VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42

* reference line, idle ports
Xref_idle0 VSS VSS REF VSS bk_port
Xref_idle1 VSS VSS REF VSS bk_port
Xref_idle2 VSS VSS REF VSS bk_port
Xref_idle3 VSS VSS REF VSS bk_port
Xref_idle4 VSS VSS REF VSS bk_port
Xref_idle5 VSS VSS REF VSS bk_port
Xref_idle6 VSS VSS REF VSS bk_port
Xref_idle7 VSS VSS REF VSS bk_port
Xref_idle8 VSS VSS REF VSS bk_port
Xref_idle9 VSS VSS REF VSS bk_port
Xref_idle10 VSS VSS REF VSS bk_port
Xref_idle11 VSS VSS REF VSS bk_port
Xref_idle12 VSS VSS REF VSS bk_port
Xref_idle13 VSS VSS REF VSS bk_port
Xref_idle14 VSS VSS REF VSS bk_port

* reference precharge
Xref_pre0 VDDP PCH_B REF bk_precharge
Xref_pre1 VDDP PCH_B REF bk_precharge

* replica wordline, gate load of the nine ports it lacks
Xwlr_load0 VSS WLR VDDP VSS bk_port
Xwlr_load1 VSS WLR VDDP VSS bk_port
Xwlr_load2 VSS WLR VDDP VSS bk_port
Xwlr_load3 VSS WLR VDDP VSS bk_port
Xwlr_load4 VSS WLR VDDP VSS bk_port
Xwlr_load5 VSS WLR VDDP VSS bk_port
Xwlr_load6 VSS WLR VDDP VSS bk_port
Xwlr_load7 VSS WLR VDDP VSS bk_port
Xwlr_load8 VSS WLR VDDP VSS bk_port

* wire loads
Cwire_rbl rbl VSS 21f
Cwire_ref REF VSS 21f
Cwire_wlr WLR VSS 21f
.ends bk_refcol
