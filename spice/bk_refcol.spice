* bk_refcol: replica bitline with its DONE detector, and the reference line
.subckt bk_refcol VDDP VSS PCH_B WLR REF DONE

* replica bitline, eight full ports in parallel
* An inverter on VDDP cannot trip only 200 mV below the rail. Eight copies bring the replica down to the
* detector's trip, about 0.6 V below VDDP, while a bitline read as 1 has fallen an eighth as far.
Xreplica0 VDDP WLR rbl VSS bk_port
Xreplica1 VDDP WLR rbl VSS bk_port
Xreplica2 VDDP WLR rbl VSS bk_port
Xreplica3 VDDP WLR rbl VSS bk_port
Xreplica4 VDDP WLR rbl VSS bk_port
Xreplica5 VDDP WLR rbl VSS bk_port
Xreplica6 VDDP WLR rbl VSS bk_port
Xreplica7 VDDP WLR rbl VSS bk_port

* replica bitline, idle ports
Xreplica_idle0 VSS VSS rbl VSS bk_port
Xreplica_idle1 VSS VSS rbl VSS bk_port
Xreplica_idle2 VSS VSS rbl VSS bk_port
Xreplica_idle3 VSS VSS rbl VSS bk_port
Xreplica_idle4 VSS VSS rbl VSS bk_port
Xreplica_idle5 VSS VSS rbl VSS bk_port
Xreplica_idle6 VSS VSS rbl VSS bk_port
Xreplica_idle7 VSS VSS rbl VSS bk_port

* replica precharge, full swing
Xreplica_pre0 VDDP PCH_B rbl bk_precharge
Xreplica_pre1 VDDP PCH_B rbl bk_precharge

* DONE detector
* A strong PMOS raises the trip, because the ports' gate coupling lifts the replica above VDDP as the wordline
* rises and every millivolt it has to come back delays DONE. The NMOS stays short: it must pull DONE down
* within the precharge window, or the read flop is still held in reset when the window closes.
XMdp DONE rbl VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn DONE rbl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference line
* REF carries 16 latch inputs, so it is built as 16 bitlines in one: 8 ports, 16 precharges and the
* capacitance of 16 bitlines. REF then falls at half the rate of a bitline read as 1, and the charge
* that every latch input kicks into its line when SAE fires moves REF and a bitline by the same voltage.
Xref0 VDDP WLR REF VSS bk_port
Xref1 VDDP WLR REF VSS bk_port
Xref2 VDDP WLR REF VSS bk_port
Xref3 VDDP WLR REF VSS bk_port
Xref4 VDDP WLR REF VSS bk_port
Xref5 VDDP WLR REF VSS bk_port
Xref6 VDDP WLR REF VSS bk_port
Xref7 VDDP WLR REF VSS bk_port

Xref_pre0 VDDP PCH_B REF bk_precharge
Xref_pre1 VDDP PCH_B REF bk_precharge
Xref_pre2 VDDP PCH_B REF bk_precharge
Xref_pre3 VDDP PCH_B REF bk_precharge
Xref_pre4 VDDP PCH_B REF bk_precharge
Xref_pre5 VDDP PCH_B REF bk_precharge
Xref_pre6 VDDP PCH_B REF bk_precharge
Xref_pre7 VDDP PCH_B REF bk_precharge
Xref_pre8 VDDP PCH_B REF bk_precharge
Xref_pre9 VDDP PCH_B REF bk_precharge
Xref_pre10 VDDP PCH_B REF bk_precharge
Xref_pre11 VDDP PCH_B REF bk_precharge
Xref_pre12 VDDP PCH_B REF bk_precharge
Xref_pre13 VDDP PCH_B REF bk_precharge
Xref_pre14 VDDP PCH_B REF bk_precharge
Xref_pre15 VDDP PCH_B REF bk_precharge

* 15 bitline wires and 248 port junctions that REF lacks (sizing/size_read.py)
XCref REF VSS sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* WLR carries the eight replica and eight REF ports, the gate load of a wordline

* wire loads
Cwire_rbl rbl VSS 21f
Cwire_ref REF VSS 21f
Cwire_wlr WLR VSS 21f
.ends bk_refcol
