* bk_array: 16 by 16 PUF cells (written by spice/gen_array.py, do not edit)
.subckt bk_array VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

Xcell_0_0 VDDA VNW VSS WL0 BL0 bk_cell
Xcell_0_1 VDDA VNW VSS WL0 BL1 bk_cell
Xcell_0_2 VDDA VNW VSS WL0 BL2 bk_cell
Xcell_0_3 VDDA VNW VSS WL0 BL3 bk_cell
Xcell_0_4 VDDA VNW VSS WL0 BL4 bk_cell
Xcell_0_5 VDDA VNW VSS WL0 BL5 bk_cell
Xcell_0_6 VDDA VNW VSS WL0 BL6 bk_cell
Xcell_0_7 VDDA VNW VSS WL0 BL7 bk_cell
Xcell_0_8 VDDA VNW VSS WL0 BL8 bk_cell
Xcell_0_9 VDDA VNW VSS WL0 BL9 bk_cell
Xcell_0_10 VDDA VNW VSS WL0 BL10 bk_cell
Xcell_0_11 VDDA VNW VSS WL0 BL11 bk_cell
Xcell_0_12 VDDA VNW VSS WL0 BL12 bk_cell
Xcell_0_13 VDDA VNW VSS WL0 BL13 bk_cell
Xcell_0_14 VDDA VNW VSS WL0 BL14 bk_cell
Xcell_0_15 VDDA VNW VSS WL0 BL15 bk_cell
Xcell_1_0 VDDA VNW VSS WL1 BL0 bk_cell
Xcell_1_1 VDDA VNW VSS WL1 BL1 bk_cell
Xcell_1_2 VDDA VNW VSS WL1 BL2 bk_cell
Xcell_1_3 VDDA VNW VSS WL1 BL3 bk_cell
Xcell_1_4 VDDA VNW VSS WL1 BL4 bk_cell
Xcell_1_5 VDDA VNW VSS WL1 BL5 bk_cell
Xcell_1_6 VDDA VNW VSS WL1 BL6 bk_cell
Xcell_1_7 VDDA VNW VSS WL1 BL7 bk_cell
Xcell_1_8 VDDA VNW VSS WL1 BL8 bk_cell
Xcell_1_9 VDDA VNW VSS WL1 BL9 bk_cell
Xcell_1_10 VDDA VNW VSS WL1 BL10 bk_cell
Xcell_1_11 VDDA VNW VSS WL1 BL11 bk_cell
Xcell_1_12 VDDA VNW VSS WL1 BL12 bk_cell
Xcell_1_13 VDDA VNW VSS WL1 BL13 bk_cell
Xcell_1_14 VDDA VNW VSS WL1 BL14 bk_cell
Xcell_1_15 VDDA VNW VSS WL1 BL15 bk_cell
Xcell_2_0 VDDA VNW VSS WL2 BL0 bk_cell
Xcell_2_1 VDDA VNW VSS WL2 BL1 bk_cell
Xcell_2_2 VDDA VNW VSS WL2 BL2 bk_cell
Xcell_2_3 VDDA VNW VSS WL2 BL3 bk_cell
Xcell_2_4 VDDA VNW VSS WL2 BL4 bk_cell
Xcell_2_5 VDDA VNW VSS WL2 BL5 bk_cell
Xcell_2_6 VDDA VNW VSS WL2 BL6 bk_cell
Xcell_2_7 VDDA VNW VSS WL2 BL7 bk_cell
Xcell_2_8 VDDA VNW VSS WL2 BL8 bk_cell
Xcell_2_9 VDDA VNW VSS WL2 BL9 bk_cell
Xcell_2_10 VDDA VNW VSS WL2 BL10 bk_cell
Xcell_2_11 VDDA VNW VSS WL2 BL11 bk_cell
Xcell_2_12 VDDA VNW VSS WL2 BL12 bk_cell
Xcell_2_13 VDDA VNW VSS WL2 BL13 bk_cell
Xcell_2_14 VDDA VNW VSS WL2 BL14 bk_cell
Xcell_2_15 VDDA VNW VSS WL2 BL15 bk_cell
Xcell_3_0 VDDA VNW VSS WL3 BL0 bk_cell
Xcell_3_1 VDDA VNW VSS WL3 BL1 bk_cell
Xcell_3_2 VDDA VNW VSS WL3 BL2 bk_cell
Xcell_3_3 VDDA VNW VSS WL3 BL3 bk_cell
Xcell_3_4 VDDA VNW VSS WL3 BL4 bk_cell
Xcell_3_5 VDDA VNW VSS WL3 BL5 bk_cell
Xcell_3_6 VDDA VNW VSS WL3 BL6 bk_cell
Xcell_3_7 VDDA VNW VSS WL3 BL7 bk_cell
Xcell_3_8 VDDA VNW VSS WL3 BL8 bk_cell
Xcell_3_9 VDDA VNW VSS WL3 BL9 bk_cell
Xcell_3_10 VDDA VNW VSS WL3 BL10 bk_cell
Xcell_3_11 VDDA VNW VSS WL3 BL11 bk_cell
Xcell_3_12 VDDA VNW VSS WL3 BL12 bk_cell
Xcell_3_13 VDDA VNW VSS WL3 BL13 bk_cell
Xcell_3_14 VDDA VNW VSS WL3 BL14 bk_cell
Xcell_3_15 VDDA VNW VSS WL3 BL15 bk_cell
Xcell_4_0 VDDA VNW VSS WL4 BL0 bk_cell
Xcell_4_1 VDDA VNW VSS WL4 BL1 bk_cell
Xcell_4_2 VDDA VNW VSS WL4 BL2 bk_cell
Xcell_4_3 VDDA VNW VSS WL4 BL3 bk_cell
Xcell_4_4 VDDA VNW VSS WL4 BL4 bk_cell
Xcell_4_5 VDDA VNW VSS WL4 BL5 bk_cell
Xcell_4_6 VDDA VNW VSS WL4 BL6 bk_cell
Xcell_4_7 VDDA VNW VSS WL4 BL7 bk_cell
Xcell_4_8 VDDA VNW VSS WL4 BL8 bk_cell
Xcell_4_9 VDDA VNW VSS WL4 BL9 bk_cell
Xcell_4_10 VDDA VNW VSS WL4 BL10 bk_cell
Xcell_4_11 VDDA VNW VSS WL4 BL11 bk_cell
Xcell_4_12 VDDA VNW VSS WL4 BL12 bk_cell
Xcell_4_13 VDDA VNW VSS WL4 BL13 bk_cell
Xcell_4_14 VDDA VNW VSS WL4 BL14 bk_cell
Xcell_4_15 VDDA VNW VSS WL4 BL15 bk_cell
Xcell_5_0 VDDA VNW VSS WL5 BL0 bk_cell
Xcell_5_1 VDDA VNW VSS WL5 BL1 bk_cell
Xcell_5_2 VDDA VNW VSS WL5 BL2 bk_cell
Xcell_5_3 VDDA VNW VSS WL5 BL3 bk_cell
Xcell_5_4 VDDA VNW VSS WL5 BL4 bk_cell
Xcell_5_5 VDDA VNW VSS WL5 BL5 bk_cell
Xcell_5_6 VDDA VNW VSS WL5 BL6 bk_cell
Xcell_5_7 VDDA VNW VSS WL5 BL7 bk_cell
Xcell_5_8 VDDA VNW VSS WL5 BL8 bk_cell
Xcell_5_9 VDDA VNW VSS WL5 BL9 bk_cell
Xcell_5_10 VDDA VNW VSS WL5 BL10 bk_cell
Xcell_5_11 VDDA VNW VSS WL5 BL11 bk_cell
Xcell_5_12 VDDA VNW VSS WL5 BL12 bk_cell
Xcell_5_13 VDDA VNW VSS WL5 BL13 bk_cell
Xcell_5_14 VDDA VNW VSS WL5 BL14 bk_cell
Xcell_5_15 VDDA VNW VSS WL5 BL15 bk_cell
Xcell_6_0 VDDA VNW VSS WL6 BL0 bk_cell
Xcell_6_1 VDDA VNW VSS WL6 BL1 bk_cell
Xcell_6_2 VDDA VNW VSS WL6 BL2 bk_cell
Xcell_6_3 VDDA VNW VSS WL6 BL3 bk_cell
Xcell_6_4 VDDA VNW VSS WL6 BL4 bk_cell
Xcell_6_5 VDDA VNW VSS WL6 BL5 bk_cell
Xcell_6_6 VDDA VNW VSS WL6 BL6 bk_cell
Xcell_6_7 VDDA VNW VSS WL6 BL7 bk_cell
Xcell_6_8 VDDA VNW VSS WL6 BL8 bk_cell
Xcell_6_9 VDDA VNW VSS WL6 BL9 bk_cell
Xcell_6_10 VDDA VNW VSS WL6 BL10 bk_cell
Xcell_6_11 VDDA VNW VSS WL6 BL11 bk_cell
Xcell_6_12 VDDA VNW VSS WL6 BL12 bk_cell
Xcell_6_13 VDDA VNW VSS WL6 BL13 bk_cell
Xcell_6_14 VDDA VNW VSS WL6 BL14 bk_cell
Xcell_6_15 VDDA VNW VSS WL6 BL15 bk_cell
Xcell_7_0 VDDA VNW VSS WL7 BL0 bk_cell
Xcell_7_1 VDDA VNW VSS WL7 BL1 bk_cell
Xcell_7_2 VDDA VNW VSS WL7 BL2 bk_cell
Xcell_7_3 VDDA VNW VSS WL7 BL3 bk_cell
Xcell_7_4 VDDA VNW VSS WL7 BL4 bk_cell
Xcell_7_5 VDDA VNW VSS WL7 BL5 bk_cell
Xcell_7_6 VDDA VNW VSS WL7 BL6 bk_cell
Xcell_7_7 VDDA VNW VSS WL7 BL7 bk_cell
Xcell_7_8 VDDA VNW VSS WL7 BL8 bk_cell
Xcell_7_9 VDDA VNW VSS WL7 BL9 bk_cell
Xcell_7_10 VDDA VNW VSS WL7 BL10 bk_cell
Xcell_7_11 VDDA VNW VSS WL7 BL11 bk_cell
Xcell_7_12 VDDA VNW VSS WL7 BL12 bk_cell
Xcell_7_13 VDDA VNW VSS WL7 BL13 bk_cell
Xcell_7_14 VDDA VNW VSS WL7 BL14 bk_cell
Xcell_7_15 VDDA VNW VSS WL7 BL15 bk_cell
Xcell_8_0 VDDA VNW VSS WL8 BL0 bk_cell
Xcell_8_1 VDDA VNW VSS WL8 BL1 bk_cell
Xcell_8_2 VDDA VNW VSS WL8 BL2 bk_cell
Xcell_8_3 VDDA VNW VSS WL8 BL3 bk_cell
Xcell_8_4 VDDA VNW VSS WL8 BL4 bk_cell
Xcell_8_5 VDDA VNW VSS WL8 BL5 bk_cell
Xcell_8_6 VDDA VNW VSS WL8 BL6 bk_cell
Xcell_8_7 VDDA VNW VSS WL8 BL7 bk_cell
Xcell_8_8 VDDA VNW VSS WL8 BL8 bk_cell
Xcell_8_9 VDDA VNW VSS WL8 BL9 bk_cell
Xcell_8_10 VDDA VNW VSS WL8 BL10 bk_cell
Xcell_8_11 VDDA VNW VSS WL8 BL11 bk_cell
Xcell_8_12 VDDA VNW VSS WL8 BL12 bk_cell
Xcell_8_13 VDDA VNW VSS WL8 BL13 bk_cell
Xcell_8_14 VDDA VNW VSS WL8 BL14 bk_cell
Xcell_8_15 VDDA VNW VSS WL8 BL15 bk_cell
Xcell_9_0 VDDA VNW VSS WL9 BL0 bk_cell
Xcell_9_1 VDDA VNW VSS WL9 BL1 bk_cell
Xcell_9_2 VDDA VNW VSS WL9 BL2 bk_cell
Xcell_9_3 VDDA VNW VSS WL9 BL3 bk_cell
Xcell_9_4 VDDA VNW VSS WL9 BL4 bk_cell
Xcell_9_5 VDDA VNW VSS WL9 BL5 bk_cell
Xcell_9_6 VDDA VNW VSS WL9 BL6 bk_cell
Xcell_9_7 VDDA VNW VSS WL9 BL7 bk_cell
Xcell_9_8 VDDA VNW VSS WL9 BL8 bk_cell
Xcell_9_9 VDDA VNW VSS WL9 BL9 bk_cell
Xcell_9_10 VDDA VNW VSS WL9 BL10 bk_cell
Xcell_9_11 VDDA VNW VSS WL9 BL11 bk_cell
Xcell_9_12 VDDA VNW VSS WL9 BL12 bk_cell
Xcell_9_13 VDDA VNW VSS WL9 BL13 bk_cell
Xcell_9_14 VDDA VNW VSS WL9 BL14 bk_cell
Xcell_9_15 VDDA VNW VSS WL9 BL15 bk_cell
Xcell_10_0 VDDA VNW VSS WL10 BL0 bk_cell
Xcell_10_1 VDDA VNW VSS WL10 BL1 bk_cell
Xcell_10_2 VDDA VNW VSS WL10 BL2 bk_cell
Xcell_10_3 VDDA VNW VSS WL10 BL3 bk_cell
Xcell_10_4 VDDA VNW VSS WL10 BL4 bk_cell
Xcell_10_5 VDDA VNW VSS WL10 BL5 bk_cell
Xcell_10_6 VDDA VNW VSS WL10 BL6 bk_cell
Xcell_10_7 VDDA VNW VSS WL10 BL7 bk_cell
Xcell_10_8 VDDA VNW VSS WL10 BL8 bk_cell
Xcell_10_9 VDDA VNW VSS WL10 BL9 bk_cell
Xcell_10_10 VDDA VNW VSS WL10 BL10 bk_cell
Xcell_10_11 VDDA VNW VSS WL10 BL11 bk_cell
Xcell_10_12 VDDA VNW VSS WL10 BL12 bk_cell
Xcell_10_13 VDDA VNW VSS WL10 BL13 bk_cell
Xcell_10_14 VDDA VNW VSS WL10 BL14 bk_cell
Xcell_10_15 VDDA VNW VSS WL10 BL15 bk_cell
Xcell_11_0 VDDA VNW VSS WL11 BL0 bk_cell
Xcell_11_1 VDDA VNW VSS WL11 BL1 bk_cell
Xcell_11_2 VDDA VNW VSS WL11 BL2 bk_cell
Xcell_11_3 VDDA VNW VSS WL11 BL3 bk_cell
Xcell_11_4 VDDA VNW VSS WL11 BL4 bk_cell
Xcell_11_5 VDDA VNW VSS WL11 BL5 bk_cell
Xcell_11_6 VDDA VNW VSS WL11 BL6 bk_cell
Xcell_11_7 VDDA VNW VSS WL11 BL7 bk_cell
Xcell_11_8 VDDA VNW VSS WL11 BL8 bk_cell
Xcell_11_9 VDDA VNW VSS WL11 BL9 bk_cell
Xcell_11_10 VDDA VNW VSS WL11 BL10 bk_cell
Xcell_11_11 VDDA VNW VSS WL11 BL11 bk_cell
Xcell_11_12 VDDA VNW VSS WL11 BL12 bk_cell
Xcell_11_13 VDDA VNW VSS WL11 BL13 bk_cell
Xcell_11_14 VDDA VNW VSS WL11 BL14 bk_cell
Xcell_11_15 VDDA VNW VSS WL11 BL15 bk_cell
Xcell_12_0 VDDA VNW VSS WL12 BL0 bk_cell
Xcell_12_1 VDDA VNW VSS WL12 BL1 bk_cell
Xcell_12_2 VDDA VNW VSS WL12 BL2 bk_cell
Xcell_12_3 VDDA VNW VSS WL12 BL3 bk_cell
Xcell_12_4 VDDA VNW VSS WL12 BL4 bk_cell
Xcell_12_5 VDDA VNW VSS WL12 BL5 bk_cell
Xcell_12_6 VDDA VNW VSS WL12 BL6 bk_cell
Xcell_12_7 VDDA VNW VSS WL12 BL7 bk_cell
Xcell_12_8 VDDA VNW VSS WL12 BL8 bk_cell
Xcell_12_9 VDDA VNW VSS WL12 BL9 bk_cell
Xcell_12_10 VDDA VNW VSS WL12 BL10 bk_cell
Xcell_12_11 VDDA VNW VSS WL12 BL11 bk_cell
Xcell_12_12 VDDA VNW VSS WL12 BL12 bk_cell
Xcell_12_13 VDDA VNW VSS WL12 BL13 bk_cell
Xcell_12_14 VDDA VNW VSS WL12 BL14 bk_cell
Xcell_12_15 VDDA VNW VSS WL12 BL15 bk_cell
Xcell_13_0 VDDA VNW VSS WL13 BL0 bk_cell
Xcell_13_1 VDDA VNW VSS WL13 BL1 bk_cell
Xcell_13_2 VDDA VNW VSS WL13 BL2 bk_cell
Xcell_13_3 VDDA VNW VSS WL13 BL3 bk_cell
Xcell_13_4 VDDA VNW VSS WL13 BL4 bk_cell
Xcell_13_5 VDDA VNW VSS WL13 BL5 bk_cell
Xcell_13_6 VDDA VNW VSS WL13 BL6 bk_cell
Xcell_13_7 VDDA VNW VSS WL13 BL7 bk_cell
Xcell_13_8 VDDA VNW VSS WL13 BL8 bk_cell
Xcell_13_9 VDDA VNW VSS WL13 BL9 bk_cell
Xcell_13_10 VDDA VNW VSS WL13 BL10 bk_cell
Xcell_13_11 VDDA VNW VSS WL13 BL11 bk_cell
Xcell_13_12 VDDA VNW VSS WL13 BL12 bk_cell
Xcell_13_13 VDDA VNW VSS WL13 BL13 bk_cell
Xcell_13_14 VDDA VNW VSS WL13 BL14 bk_cell
Xcell_13_15 VDDA VNW VSS WL13 BL15 bk_cell
Xcell_14_0 VDDA VNW VSS WL14 BL0 bk_cell
Xcell_14_1 VDDA VNW VSS WL14 BL1 bk_cell
Xcell_14_2 VDDA VNW VSS WL14 BL2 bk_cell
Xcell_14_3 VDDA VNW VSS WL14 BL3 bk_cell
Xcell_14_4 VDDA VNW VSS WL14 BL4 bk_cell
Xcell_14_5 VDDA VNW VSS WL14 BL5 bk_cell
Xcell_14_6 VDDA VNW VSS WL14 BL6 bk_cell
Xcell_14_7 VDDA VNW VSS WL14 BL7 bk_cell
Xcell_14_8 VDDA VNW VSS WL14 BL8 bk_cell
Xcell_14_9 VDDA VNW VSS WL14 BL9 bk_cell
Xcell_14_10 VDDA VNW VSS WL14 BL10 bk_cell
Xcell_14_11 VDDA VNW VSS WL14 BL11 bk_cell
Xcell_14_12 VDDA VNW VSS WL14 BL12 bk_cell
Xcell_14_13 VDDA VNW VSS WL14 BL13 bk_cell
Xcell_14_14 VDDA VNW VSS WL14 BL14 bk_cell
Xcell_14_15 VDDA VNW VSS WL14 BL15 bk_cell
Xcell_15_0 VDDA VNW VSS WL15 BL0 bk_cell
Xcell_15_1 VDDA VNW VSS WL15 BL1 bk_cell
Xcell_15_2 VDDA VNW VSS WL15 BL2 bk_cell
Xcell_15_3 VDDA VNW VSS WL15 BL3 bk_cell
Xcell_15_4 VDDA VNW VSS WL15 BL4 bk_cell
Xcell_15_5 VDDA VNW VSS WL15 BL5 bk_cell
Xcell_15_6 VDDA VNW VSS WL15 BL6 bk_cell
Xcell_15_7 VDDA VNW VSS WL15 BL7 bk_cell
Xcell_15_8 VDDA VNW VSS WL15 BL8 bk_cell
Xcell_15_9 VDDA VNW VSS WL15 BL9 bk_cell
Xcell_15_10 VDDA VNW VSS WL15 BL10 bk_cell
Xcell_15_11 VDDA VNW VSS WL15 BL11 bk_cell
Xcell_15_12 VDDA VNW VSS WL15 BL12 bk_cell
Xcell_15_13 VDDA VNW VSS WL15 BL13 bk_cell
Xcell_15_14 VDDA VNW VSS WL15 BL14 bk_cell
Xcell_15_15 VDDA VNW VSS WL15 BL15 bk_cell

* wire loads
Cwire_wl0 WL0 VSS 60f
Cwire_wl1 WL1 VSS 60f
Cwire_wl2 WL2 VSS 60f
Cwire_wl3 WL3 VSS 60f
Cwire_wl4 WL4 VSS 60f
Cwire_wl5 WL5 VSS 60f
Cwire_wl6 WL6 VSS 60f
Cwire_wl7 WL7 VSS 60f
Cwire_wl8 WL8 VSS 60f
Cwire_wl9 WL9 VSS 60f
Cwire_wl10 WL10 VSS 60f
Cwire_wl11 WL11 VSS 60f
Cwire_wl12 WL12 VSS 60f
Cwire_wl13 WL13 VSS 60f
Cwire_wl14 WL14 VSS 60f
Cwire_wl15 WL15 VSS 60f
Cwire_bl0 BL0 VSS 21f
Cwire_bl1 BL1 VSS 21f
Cwire_bl2 BL2 VSS 21f
Cwire_bl3 BL3 VSS 21f
Cwire_bl4 BL4 VSS 21f
Cwire_bl5 BL5 VSS 21f
Cwire_bl6 BL6 VSS 21f
Cwire_bl7 BL7 VSS 21f
Cwire_bl8 BL8 VSS 21f
Cwire_bl9 BL9 VSS 21f
Cwire_bl10 BL10 VSS 21f
Cwire_bl11 BL11 VSS 21f
Cwire_bl12 BL12 VSS 21f
Cwire_bl13 BL13 VSS 21f
Cwire_bl14 BL14 VSS 21f
Cwire_bl15 BL15 VSS 21f
.ends bk_array
