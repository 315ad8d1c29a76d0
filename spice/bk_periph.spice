* bk_periph: header, timing, decoder, reference column, precharge and sense latches
.subckt bk_periph VDD VSS EN CLK RE RA0 RA1 RA2 RA3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

* supplies
Xheader VDD EN VDDA VDDP VSS bk_header

* read path, every block on VDDP
Xread VDDP VDDP VDDP VDDP VDDP VSS CLK RE RA0 RA1 RA2 RA3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 bk_readpath
.ends bk_periph

* bk_readpath: the read path with one supply pin for each block, so that a testbench can measure each share
.subckt bk_readpath VDDT VDDR VDDC VDDPC VDDS VSS CLK RE RA0 RA1 RA2 RA3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

* sequencing and rows
Xtiming VDDT VSS CLK RE RA0 RA1 RA2 RA3 DONE REF RAL0 RAL1 RAL2 RAL3 PCH_B WLE SAE bk_timing
Xrowdec VDDR VSS RAL0 RAL1 RAL2 RAL3 WLE DONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 bk_rowdec
Xrefcol VDDC VSS PCH_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 REF DONE bk_refcol

* columns
Xprecharge0 VDDPC PCH_B BL0 bk_precharge
Xprecharge1 VDDPC PCH_B BL1 bk_precharge
Xprecharge2 VDDPC PCH_B BL2 bk_precharge
Xprecharge3 VDDPC PCH_B BL3 bk_precharge
Xprecharge4 VDDPC PCH_B BL4 bk_precharge
Xprecharge5 VDDPC PCH_B BL5 bk_precharge
Xprecharge6 VDDPC PCH_B BL6 bk_precharge
Xprecharge7 VDDPC PCH_B BL7 bk_precharge
Xprecharge8 VDDPC PCH_B BL8 bk_precharge
Xprecharge9 VDDPC PCH_B BL9 bk_precharge
Xprecharge10 VDDPC PCH_B BL10 bk_precharge
Xprecharge11 VDDPC PCH_B BL11 bk_precharge
Xprecharge12 VDDPC PCH_B BL12 bk_precharge
Xprecharge13 VDDPC PCH_B BL13 bk_precharge
Xprecharge14 VDDPC PCH_B BL14 bk_precharge
Xprecharge15 VDDPC PCH_B BL15 bk_precharge
Xsense0 VDDS VSS BL0 REF SAE Q0 bk_sense
Xsense1 VDDS VSS BL1 REF SAE Q1 bk_sense
Xsense2 VDDS VSS BL2 REF SAE Q2 bk_sense
Xsense3 VDDS VSS BL3 REF SAE Q3 bk_sense
Xsense4 VDDS VSS BL4 REF SAE Q4 bk_sense
Xsense5 VDDS VSS BL5 REF SAE Q5 bk_sense
Xsense6 VDDS VSS BL6 REF SAE Q6 bk_sense
Xsense7 VDDS VSS BL7 REF SAE Q7 bk_sense
Xsense8 VDDS VSS BL8 REF SAE Q8 bk_sense
Xsense9 VDDS VSS BL9 REF SAE Q9 bk_sense
Xsense10 VDDS VSS BL10 REF SAE Q10 bk_sense
Xsense11 VDDS VSS BL11 REF SAE Q11 bk_sense
Xsense12 VDDS VSS BL12 REF SAE Q12 bk_sense
Xsense13 VDDS VSS BL13 REF SAE Q13 bk_sense
Xsense14 VDDS VSS BL14 REF SAE Q14 bk_sense
Xsense15 VDDS VSS BL15 REF SAE Q15 bk_sense

* wire loads
* PCH_B and SAE cross the 16 columns, about 300 um at the drawn cell width, and DONE runs about 200 um
* from the replica column to the row drivers and down them; about 0.1 fF a micrometre on an upper metal.
Cwire_pch PCH_B VSS 30f
Cwire_sae SAE VSS 30f
Cwire_done DONE VSS 21f
.ends bk_readpath
