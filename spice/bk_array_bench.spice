* bk_array_cross: cells on row 15 and column 15, read ports elsewhere (written by spice/gen_array.py, do not edit)
.subckt bk_array_cross VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

Xport_0_0 VSS WL0 BL0 VSS bk_port
Xport_0_1 VDDA WL0 BL1 VSS bk_port
Xport_0_2 VSS WL0 BL2 VSS bk_port
Xport_0_3 VDDA WL0 BL3 VSS bk_port
Xport_0_4 VSS WL0 BL4 VSS bk_port
Xport_0_5 VDDA WL0 BL5 VSS bk_port
Xport_0_6 VSS WL0 BL6 VSS bk_port
Xport_0_7 VDDA WL0 BL7 VSS bk_port
Xport_0_8 VSS WL0 BL8 VSS bk_port
Xport_0_9 VDDA WL0 BL9 VSS bk_port
Xport_0_10 VSS WL0 BL10 VSS bk_port
Xport_0_11 VDDA WL0 BL11 VSS bk_port
Xport_0_12 VSS WL0 BL12 VSS bk_port
Xport_0_13 VDDA WL0 BL13 VSS bk_port
Xport_0_14 VSS WL0 BL14 VSS bk_port
Xcell_0_15 VDDA VNW VSS WL0 BL15 bk_cell
Xport_1_0 VDDA WL1 BL0 VSS bk_port
Xport_1_1 VSS WL1 BL1 VSS bk_port
Xport_1_2 VDDA WL1 BL2 VSS bk_port
Xport_1_3 VSS WL1 BL3 VSS bk_port
Xport_1_4 VDDA WL1 BL4 VSS bk_port
Xport_1_5 VSS WL1 BL5 VSS bk_port
Xport_1_6 VDDA WL1 BL6 VSS bk_port
Xport_1_7 VSS WL1 BL7 VSS bk_port
Xport_1_8 VDDA WL1 BL8 VSS bk_port
Xport_1_9 VSS WL1 BL9 VSS bk_port
Xport_1_10 VDDA WL1 BL10 VSS bk_port
Xport_1_11 VSS WL1 BL11 VSS bk_port
Xport_1_12 VDDA WL1 BL12 VSS bk_port
Xport_1_13 VSS WL1 BL13 VSS bk_port
Xport_1_14 VDDA WL1 BL14 VSS bk_port
Xcell_1_15 VDDA VNW VSS WL1 BL15 bk_cell
Xport_2_0 VSS WL2 BL0 VSS bk_port
Xport_2_1 VDDA WL2 BL1 VSS bk_port
Xport_2_2 VSS WL2 BL2 VSS bk_port
Xport_2_3 VDDA WL2 BL3 VSS bk_port
Xport_2_4 VSS WL2 BL4 VSS bk_port
Xport_2_5 VDDA WL2 BL5 VSS bk_port
Xport_2_6 VSS WL2 BL6 VSS bk_port
Xport_2_7 VDDA WL2 BL7 VSS bk_port
Xport_2_8 VSS WL2 BL8 VSS bk_port
Xport_2_9 VDDA WL2 BL9 VSS bk_port
Xport_2_10 VSS WL2 BL10 VSS bk_port
Xport_2_11 VDDA WL2 BL11 VSS bk_port
Xport_2_12 VSS WL2 BL12 VSS bk_port
Xport_2_13 VDDA WL2 BL13 VSS bk_port
Xport_2_14 VSS WL2 BL14 VSS bk_port
Xcell_2_15 VDDA VNW VSS WL2 BL15 bk_cell
Xport_3_0 VDDA WL3 BL0 VSS bk_port
Xport_3_1 VSS WL3 BL1 VSS bk_port
Xport_3_2 VDDA WL3 BL2 VSS bk_port
Xport_3_3 VSS WL3 BL3 VSS bk_port
Xport_3_4 VDDA WL3 BL4 VSS bk_port
Xport_3_5 VSS WL3 BL5 VSS bk_port
Xport_3_6 VDDA WL3 BL6 VSS bk_port
Xport_3_7 VSS WL3 BL7 VSS bk_port
Xport_3_8 VDDA WL3 BL8 VSS bk_port
Xport_3_9 VSS WL3 BL9 VSS bk_port
Xport_3_10 VDDA WL3 BL10 VSS bk_port
Xport_3_11 VSS WL3 BL11 VSS bk_port
Xport_3_12 VDDA WL3 BL12 VSS bk_port
Xport_3_13 VSS WL3 BL13 VSS bk_port
Xport_3_14 VDDA WL3 BL14 VSS bk_port
Xcell_3_15 VDDA VNW VSS WL3 BL15 bk_cell
Xport_4_0 VSS WL4 BL0 VSS bk_port
Xport_4_1 VDDA WL4 BL1 VSS bk_port
Xport_4_2 VSS WL4 BL2 VSS bk_port
Xport_4_3 VDDA WL4 BL3 VSS bk_port
Xport_4_4 VSS WL4 BL4 VSS bk_port
Xport_4_5 VDDA WL4 BL5 VSS bk_port
Xport_4_6 VSS WL4 BL6 VSS bk_port
Xport_4_7 VDDA WL4 BL7 VSS bk_port
Xport_4_8 VSS WL4 BL8 VSS bk_port
Xport_4_9 VDDA WL4 BL9 VSS bk_port
Xport_4_10 VSS WL4 BL10 VSS bk_port
Xport_4_11 VDDA WL4 BL11 VSS bk_port
Xport_4_12 VSS WL4 BL12 VSS bk_port
Xport_4_13 VDDA WL4 BL13 VSS bk_port
Xport_4_14 VSS WL4 BL14 VSS bk_port
Xcell_4_15 VDDA VNW VSS WL4 BL15 bk_cell
Xport_5_0 VDDA WL5 BL0 VSS bk_port
Xport_5_1 VSS WL5 BL1 VSS bk_port
Xport_5_2 VDDA WL5 BL2 VSS bk_port
Xport_5_3 VSS WL5 BL3 VSS bk_port
Xport_5_4 VDDA WL5 BL4 VSS bk_port
Xport_5_5 VSS WL5 BL5 VSS bk_port
Xport_5_6 VDDA WL5 BL6 VSS bk_port
Xport_5_7 VSS WL5 BL7 VSS bk_port
Xport_5_8 VDDA WL5 BL8 VSS bk_port
Xport_5_9 VSS WL5 BL9 VSS bk_port
Xport_5_10 VDDA WL5 BL10 VSS bk_port
Xport_5_11 VSS WL5 BL11 VSS bk_port
Xport_5_12 VDDA WL5 BL12 VSS bk_port
Xport_5_13 VSS WL5 BL13 VSS bk_port
Xport_5_14 VDDA WL5 BL14 VSS bk_port
Xcell_5_15 VDDA VNW VSS WL5 BL15 bk_cell
Xport_6_0 VSS WL6 BL0 VSS bk_port
Xport_6_1 VDDA WL6 BL1 VSS bk_port
Xport_6_2 VSS WL6 BL2 VSS bk_port
Xport_6_3 VDDA WL6 BL3 VSS bk_port
Xport_6_4 VSS WL6 BL4 VSS bk_port
Xport_6_5 VDDA WL6 BL5 VSS bk_port
Xport_6_6 VSS WL6 BL6 VSS bk_port
Xport_6_7 VDDA WL6 BL7 VSS bk_port
Xport_6_8 VSS WL6 BL8 VSS bk_port
Xport_6_9 VDDA WL6 BL9 VSS bk_port
Xport_6_10 VSS WL6 BL10 VSS bk_port
Xport_6_11 VDDA WL6 BL11 VSS bk_port
Xport_6_12 VSS WL6 BL12 VSS bk_port
Xport_6_13 VDDA WL6 BL13 VSS bk_port
Xport_6_14 VSS WL6 BL14 VSS bk_port
Xcell_6_15 VDDA VNW VSS WL6 BL15 bk_cell
Xport_7_0 VDDA WL7 BL0 VSS bk_port
Xport_7_1 VSS WL7 BL1 VSS bk_port
Xport_7_2 VDDA WL7 BL2 VSS bk_port
Xport_7_3 VSS WL7 BL3 VSS bk_port
Xport_7_4 VDDA WL7 BL4 VSS bk_port
Xport_7_5 VSS WL7 BL5 VSS bk_port
Xport_7_6 VDDA WL7 BL6 VSS bk_port
Xport_7_7 VSS WL7 BL7 VSS bk_port
Xport_7_8 VDDA WL7 BL8 VSS bk_port
Xport_7_9 VSS WL7 BL9 VSS bk_port
Xport_7_10 VDDA WL7 BL10 VSS bk_port
Xport_7_11 VSS WL7 BL11 VSS bk_port
Xport_7_12 VDDA WL7 BL12 VSS bk_port
Xport_7_13 VSS WL7 BL13 VSS bk_port
Xport_7_14 VDDA WL7 BL14 VSS bk_port
Xcell_7_15 VDDA VNW VSS WL7 BL15 bk_cell
Xport_8_0 VSS WL8 BL0 VSS bk_port
Xport_8_1 VDDA WL8 BL1 VSS bk_port
Xport_8_2 VSS WL8 BL2 VSS bk_port
Xport_8_3 VDDA WL8 BL3 VSS bk_port
Xport_8_4 VSS WL8 BL4 VSS bk_port
Xport_8_5 VDDA WL8 BL5 VSS bk_port
Xport_8_6 VSS WL8 BL6 VSS bk_port
Xport_8_7 VDDA WL8 BL7 VSS bk_port
Xport_8_8 VSS WL8 BL8 VSS bk_port
Xport_8_9 VDDA WL8 BL9 VSS bk_port
Xport_8_10 VSS WL8 BL10 VSS bk_port
Xport_8_11 VDDA WL8 BL11 VSS bk_port
Xport_8_12 VSS WL8 BL12 VSS bk_port
Xport_8_13 VDDA WL8 BL13 VSS bk_port
Xport_8_14 VSS WL8 BL14 VSS bk_port
Xcell_8_15 VDDA VNW VSS WL8 BL15 bk_cell
Xport_9_0 VDDA WL9 BL0 VSS bk_port
Xport_9_1 VSS WL9 BL1 VSS bk_port
Xport_9_2 VDDA WL9 BL2 VSS bk_port
Xport_9_3 VSS WL9 BL3 VSS bk_port
Xport_9_4 VDDA WL9 BL4 VSS bk_port
Xport_9_5 VSS WL9 BL5 VSS bk_port
Xport_9_6 VDDA WL9 BL6 VSS bk_port
Xport_9_7 VSS WL9 BL7 VSS bk_port
Xport_9_8 VDDA WL9 BL8 VSS bk_port
Xport_9_9 VSS WL9 BL9 VSS bk_port
Xport_9_10 VDDA WL9 BL10 VSS bk_port
Xport_9_11 VSS WL9 BL11 VSS bk_port
Xport_9_12 VDDA WL9 BL12 VSS bk_port
Xport_9_13 VSS WL9 BL13 VSS bk_port
Xport_9_14 VDDA WL9 BL14 VSS bk_port
Xcell_9_15 VDDA VNW VSS WL9 BL15 bk_cell
Xport_10_0 VSS WL10 BL0 VSS bk_port
Xport_10_1 VDDA WL10 BL1 VSS bk_port
Xport_10_2 VSS WL10 BL2 VSS bk_port
Xport_10_3 VDDA WL10 BL3 VSS bk_port
Xport_10_4 VSS WL10 BL4 VSS bk_port
Xport_10_5 VDDA WL10 BL5 VSS bk_port
Xport_10_6 VSS WL10 BL6 VSS bk_port
Xport_10_7 VDDA WL10 BL7 VSS bk_port
Xport_10_8 VSS WL10 BL8 VSS bk_port
Xport_10_9 VDDA WL10 BL9 VSS bk_port
Xport_10_10 VSS WL10 BL10 VSS bk_port
Xport_10_11 VDDA WL10 BL11 VSS bk_port
Xport_10_12 VSS WL10 BL12 VSS bk_port
Xport_10_13 VDDA WL10 BL13 VSS bk_port
Xport_10_14 VSS WL10 BL14 VSS bk_port
Xcell_10_15 VDDA VNW VSS WL10 BL15 bk_cell
Xport_11_0 VDDA WL11 BL0 VSS bk_port
Xport_11_1 VSS WL11 BL1 VSS bk_port
Xport_11_2 VDDA WL11 BL2 VSS bk_port
Xport_11_3 VSS WL11 BL3 VSS bk_port
Xport_11_4 VDDA WL11 BL4 VSS bk_port
Xport_11_5 VSS WL11 BL5 VSS bk_port
Xport_11_6 VDDA WL11 BL6 VSS bk_port
Xport_11_7 VSS WL11 BL7 VSS bk_port
Xport_11_8 VDDA WL11 BL8 VSS bk_port
Xport_11_9 VSS WL11 BL9 VSS bk_port
Xport_11_10 VDDA WL11 BL10 VSS bk_port
Xport_11_11 VSS WL11 BL11 VSS bk_port
Xport_11_12 VDDA WL11 BL12 VSS bk_port
Xport_11_13 VSS WL11 BL13 VSS bk_port
Xport_11_14 VDDA WL11 BL14 VSS bk_port
Xcell_11_15 VDDA VNW VSS WL11 BL15 bk_cell
Xport_12_0 VSS WL12 BL0 VSS bk_port
Xport_12_1 VDDA WL12 BL1 VSS bk_port
Xport_12_2 VSS WL12 BL2 VSS bk_port
Xport_12_3 VDDA WL12 BL3 VSS bk_port
Xport_12_4 VSS WL12 BL4 VSS bk_port
Xport_12_5 VDDA WL12 BL5 VSS bk_port
Xport_12_6 VSS WL12 BL6 VSS bk_port
Xport_12_7 VDDA WL12 BL7 VSS bk_port
Xport_12_8 VSS WL12 BL8 VSS bk_port
Xport_12_9 VDDA WL12 BL9 VSS bk_port
Xport_12_10 VSS WL12 BL10 VSS bk_port
Xport_12_11 VDDA WL12 BL11 VSS bk_port
Xport_12_12 VSS WL12 BL12 VSS bk_port
Xport_12_13 VDDA WL12 BL13 VSS bk_port
Xport_12_14 VSS WL12 BL14 VSS bk_port
Xcell_12_15 VDDA VNW VSS WL12 BL15 bk_cell
Xport_13_0 VDDA WL13 BL0 VSS bk_port
Xport_13_1 VSS WL13 BL1 VSS bk_port
Xport_13_2 VDDA WL13 BL2 VSS bk_port
Xport_13_3 VSS WL13 BL3 VSS bk_port
Xport_13_4 VDDA WL13 BL4 VSS bk_port
Xport_13_5 VSS WL13 BL5 VSS bk_port
Xport_13_6 VDDA WL13 BL6 VSS bk_port
Xport_13_7 VSS WL13 BL7 VSS bk_port
Xport_13_8 VDDA WL13 BL8 VSS bk_port
Xport_13_9 VSS WL13 BL9 VSS bk_port
Xport_13_10 VDDA WL13 BL10 VSS bk_port
Xport_13_11 VSS WL13 BL11 VSS bk_port
Xport_13_12 VDDA WL13 BL12 VSS bk_port
Xport_13_13 VSS WL13 BL13 VSS bk_port
Xport_13_14 VDDA WL13 BL14 VSS bk_port
Xcell_13_15 VDDA VNW VSS WL13 BL15 bk_cell
Xport_14_0 VSS WL14 BL0 VSS bk_port
Xport_14_1 VDDA WL14 BL1 VSS bk_port
Xport_14_2 VSS WL14 BL2 VSS bk_port
Xport_14_3 VDDA WL14 BL3 VSS bk_port
Xport_14_4 VSS WL14 BL4 VSS bk_port
Xport_14_5 VDDA WL14 BL5 VSS bk_port
Xport_14_6 VSS WL14 BL6 VSS bk_port
Xport_14_7 VDDA WL14 BL7 VSS bk_port
Xport_14_8 VSS WL14 BL8 VSS bk_port
Xport_14_9 VDDA WL14 BL9 VSS bk_port
Xport_14_10 VSS WL14 BL10 VSS bk_port
Xport_14_11 VDDA WL14 BL11 VSS bk_port
Xport_14_12 VSS WL14 BL12 VSS bk_port
Xport_14_13 VDDA WL14 BL13 VSS bk_port
Xport_14_14 VSS WL14 BL14 VSS bk_port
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

* static current of the 225 cells left out
Xload0 VDDA VNW VSS bk_load
Xload1 VDDA VNW VSS bk_load
Xload2 VDDA VNW VSS bk_load
Xload3 VDDA VNW VSS bk_load
Xload4 VDDA VNW VSS bk_load
Xload5 VDDA VNW VSS bk_load
Xload6 VDDA VNW VSS bk_load
Xload7 VDDA VNW VSS bk_load
Xload8 VDDA VNW VSS bk_load
Xload9 VDDA VNW VSS bk_load
Xload10 VDDA VNW VSS bk_load
Xload11 VDDA VNW VSS bk_load
Xload12 VDDA VNW VSS bk_load
Xload13 VDDA VNW VSS bk_load

* wire loads
Cwire_wl0 WL0 VSS 21f
Cwire_wl1 WL1 VSS 21f
Cwire_wl2 WL2 VSS 21f
Cwire_wl3 WL3 VSS 21f
Cwire_wl4 WL4 VSS 21f
Cwire_wl5 WL5 VSS 21f
Cwire_wl6 WL6 VSS 21f
Cwire_wl7 WL7 VSS 21f
Cwire_wl8 WL8 VSS 21f
Cwire_wl9 WL9 VSS 21f
Cwire_wl10 WL10 VSS 21f
Cwire_wl11 WL11 VSS 21f
Cwire_wl12 WL12 VSS 21f
Cwire_wl13 WL13 VSS 21f
Cwire_wl14 WL14 VSS 21f
Cwire_wl15 WL15 VSS 21f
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
.ends bk_array_cross

* bk_array_row: cells on row 15, read ports elsewhere (written by spice/gen_array.py, do not edit)
.subckt bk_array_row VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

Xport_0_0 VSS WL0 BL0 VSS bk_port
Xport_0_1 VDDA WL0 BL1 VSS bk_port
Xport_0_2 VSS WL0 BL2 VSS bk_port
Xport_0_3 VDDA WL0 BL3 VSS bk_port
Xport_0_4 VSS WL0 BL4 VSS bk_port
Xport_0_5 VDDA WL0 BL5 VSS bk_port
Xport_0_6 VSS WL0 BL6 VSS bk_port
Xport_0_7 VDDA WL0 BL7 VSS bk_port
Xport_0_8 VSS WL0 BL8 VSS bk_port
Xport_0_9 VDDA WL0 BL9 VSS bk_port
Xport_0_10 VSS WL0 BL10 VSS bk_port
Xport_0_11 VDDA WL0 BL11 VSS bk_port
Xport_0_12 VSS WL0 BL12 VSS bk_port
Xport_0_13 VDDA WL0 BL13 VSS bk_port
Xport_0_14 VSS WL0 BL14 VSS bk_port
Xport_0_15 VDDA WL0 BL15 VSS bk_port
Xport_1_0 VDDA WL1 BL0 VSS bk_port
Xport_1_1 VSS WL1 BL1 VSS bk_port
Xport_1_2 VDDA WL1 BL2 VSS bk_port
Xport_1_3 VSS WL1 BL3 VSS bk_port
Xport_1_4 VDDA WL1 BL4 VSS bk_port
Xport_1_5 VSS WL1 BL5 VSS bk_port
Xport_1_6 VDDA WL1 BL6 VSS bk_port
Xport_1_7 VSS WL1 BL7 VSS bk_port
Xport_1_8 VDDA WL1 BL8 VSS bk_port
Xport_1_9 VSS WL1 BL9 VSS bk_port
Xport_1_10 VDDA WL1 BL10 VSS bk_port
Xport_1_11 VSS WL1 BL11 VSS bk_port
Xport_1_12 VDDA WL1 BL12 VSS bk_port
Xport_1_13 VSS WL1 BL13 VSS bk_port
Xport_1_14 VDDA WL1 BL14 VSS bk_port
Xport_1_15 VSS WL1 BL15 VSS bk_port
Xport_2_0 VSS WL2 BL0 VSS bk_port
Xport_2_1 VDDA WL2 BL1 VSS bk_port
Xport_2_2 VSS WL2 BL2 VSS bk_port
Xport_2_3 VDDA WL2 BL3 VSS bk_port
Xport_2_4 VSS WL2 BL4 VSS bk_port
Xport_2_5 VDDA WL2 BL5 VSS bk_port
Xport_2_6 VSS WL2 BL6 VSS bk_port
Xport_2_7 VDDA WL2 BL7 VSS bk_port
Xport_2_8 VSS WL2 BL8 VSS bk_port
Xport_2_9 VDDA WL2 BL9 VSS bk_port
Xport_2_10 VSS WL2 BL10 VSS bk_port
Xport_2_11 VDDA WL2 BL11 VSS bk_port
Xport_2_12 VSS WL2 BL12 VSS bk_port
Xport_2_13 VDDA WL2 BL13 VSS bk_port
Xport_2_14 VSS WL2 BL14 VSS bk_port
Xport_2_15 VDDA WL2 BL15 VSS bk_port
Xport_3_0 VDDA WL3 BL0 VSS bk_port
Xport_3_1 VSS WL3 BL1 VSS bk_port
Xport_3_2 VDDA WL3 BL2 VSS bk_port
Xport_3_3 VSS WL3 BL3 VSS bk_port
Xport_3_4 VDDA WL3 BL4 VSS bk_port
Xport_3_5 VSS WL3 BL5 VSS bk_port
Xport_3_6 VDDA WL3 BL6 VSS bk_port
Xport_3_7 VSS WL3 BL7 VSS bk_port
Xport_3_8 VDDA WL3 BL8 VSS bk_port
Xport_3_9 VSS WL3 BL9 VSS bk_port
Xport_3_10 VDDA WL3 BL10 VSS bk_port
Xport_3_11 VSS WL3 BL11 VSS bk_port
Xport_3_12 VDDA WL3 BL12 VSS bk_port
Xport_3_13 VSS WL3 BL13 VSS bk_port
Xport_3_14 VDDA WL3 BL14 VSS bk_port
Xport_3_15 VSS WL3 BL15 VSS bk_port
Xport_4_0 VSS WL4 BL0 VSS bk_port
Xport_4_1 VDDA WL4 BL1 VSS bk_port
Xport_4_2 VSS WL4 BL2 VSS bk_port
Xport_4_3 VDDA WL4 BL3 VSS bk_port
Xport_4_4 VSS WL4 BL4 VSS bk_port
Xport_4_5 VDDA WL4 BL5 VSS bk_port
Xport_4_6 VSS WL4 BL6 VSS bk_port
Xport_4_7 VDDA WL4 BL7 VSS bk_port
Xport_4_8 VSS WL4 BL8 VSS bk_port
Xport_4_9 VDDA WL4 BL9 VSS bk_port
Xport_4_10 VSS WL4 BL10 VSS bk_port
Xport_4_11 VDDA WL4 BL11 VSS bk_port
Xport_4_12 VSS WL4 BL12 VSS bk_port
Xport_4_13 VDDA WL4 BL13 VSS bk_port
Xport_4_14 VSS WL4 BL14 VSS bk_port
Xport_4_15 VDDA WL4 BL15 VSS bk_port
Xport_5_0 VDDA WL5 BL0 VSS bk_port
Xport_5_1 VSS WL5 BL1 VSS bk_port
Xport_5_2 VDDA WL5 BL2 VSS bk_port
Xport_5_3 VSS WL5 BL3 VSS bk_port
Xport_5_4 VDDA WL5 BL4 VSS bk_port
Xport_5_5 VSS WL5 BL5 VSS bk_port
Xport_5_6 VDDA WL5 BL6 VSS bk_port
Xport_5_7 VSS WL5 BL7 VSS bk_port
Xport_5_8 VDDA WL5 BL8 VSS bk_port
Xport_5_9 VSS WL5 BL9 VSS bk_port
Xport_5_10 VDDA WL5 BL10 VSS bk_port
Xport_5_11 VSS WL5 BL11 VSS bk_port
Xport_5_12 VDDA WL5 BL12 VSS bk_port
Xport_5_13 VSS WL5 BL13 VSS bk_port
Xport_5_14 VDDA WL5 BL14 VSS bk_port
Xport_5_15 VSS WL5 BL15 VSS bk_port
Xport_6_0 VSS WL6 BL0 VSS bk_port
Xport_6_1 VDDA WL6 BL1 VSS bk_port
Xport_6_2 VSS WL6 BL2 VSS bk_port
Xport_6_3 VDDA WL6 BL3 VSS bk_port
Xport_6_4 VSS WL6 BL4 VSS bk_port
Xport_6_5 VDDA WL6 BL5 VSS bk_port
Xport_6_6 VSS WL6 BL6 VSS bk_port
Xport_6_7 VDDA WL6 BL7 VSS bk_port
Xport_6_8 VSS WL6 BL8 VSS bk_port
Xport_6_9 VDDA WL6 BL9 VSS bk_port
Xport_6_10 VSS WL6 BL10 VSS bk_port
Xport_6_11 VDDA WL6 BL11 VSS bk_port
Xport_6_12 VSS WL6 BL12 VSS bk_port
Xport_6_13 VDDA WL6 BL13 VSS bk_port
Xport_6_14 VSS WL6 BL14 VSS bk_port
Xport_6_15 VDDA WL6 BL15 VSS bk_port
Xport_7_0 VDDA WL7 BL0 VSS bk_port
Xport_7_1 VSS WL7 BL1 VSS bk_port
Xport_7_2 VDDA WL7 BL2 VSS bk_port
Xport_7_3 VSS WL7 BL3 VSS bk_port
Xport_7_4 VDDA WL7 BL4 VSS bk_port
Xport_7_5 VSS WL7 BL5 VSS bk_port
Xport_7_6 VDDA WL7 BL6 VSS bk_port
Xport_7_7 VSS WL7 BL7 VSS bk_port
Xport_7_8 VDDA WL7 BL8 VSS bk_port
Xport_7_9 VSS WL7 BL9 VSS bk_port
Xport_7_10 VDDA WL7 BL10 VSS bk_port
Xport_7_11 VSS WL7 BL11 VSS bk_port
Xport_7_12 VDDA WL7 BL12 VSS bk_port
Xport_7_13 VSS WL7 BL13 VSS bk_port
Xport_7_14 VDDA WL7 BL14 VSS bk_port
Xport_7_15 VSS WL7 BL15 VSS bk_port
Xport_8_0 VSS WL8 BL0 VSS bk_port
Xport_8_1 VDDA WL8 BL1 VSS bk_port
Xport_8_2 VSS WL8 BL2 VSS bk_port
Xport_8_3 VDDA WL8 BL3 VSS bk_port
Xport_8_4 VSS WL8 BL4 VSS bk_port
Xport_8_5 VDDA WL8 BL5 VSS bk_port
Xport_8_6 VSS WL8 BL6 VSS bk_port
Xport_8_7 VDDA WL8 BL7 VSS bk_port
Xport_8_8 VSS WL8 BL8 VSS bk_port
Xport_8_9 VDDA WL8 BL9 VSS bk_port
Xport_8_10 VSS WL8 BL10 VSS bk_port
Xport_8_11 VDDA WL8 BL11 VSS bk_port
Xport_8_12 VSS WL8 BL12 VSS bk_port
Xport_8_13 VDDA WL8 BL13 VSS bk_port
Xport_8_14 VSS WL8 BL14 VSS bk_port
Xport_8_15 VDDA WL8 BL15 VSS bk_port
Xport_9_0 VDDA WL9 BL0 VSS bk_port
Xport_9_1 VSS WL9 BL1 VSS bk_port
Xport_9_2 VDDA WL9 BL2 VSS bk_port
Xport_9_3 VSS WL9 BL3 VSS bk_port
Xport_9_4 VDDA WL9 BL4 VSS bk_port
Xport_9_5 VSS WL9 BL5 VSS bk_port
Xport_9_6 VDDA WL9 BL6 VSS bk_port
Xport_9_7 VSS WL9 BL7 VSS bk_port
Xport_9_8 VDDA WL9 BL8 VSS bk_port
Xport_9_9 VSS WL9 BL9 VSS bk_port
Xport_9_10 VDDA WL9 BL10 VSS bk_port
Xport_9_11 VSS WL9 BL11 VSS bk_port
Xport_9_12 VDDA WL9 BL12 VSS bk_port
Xport_9_13 VSS WL9 BL13 VSS bk_port
Xport_9_14 VDDA WL9 BL14 VSS bk_port
Xport_9_15 VSS WL9 BL15 VSS bk_port
Xport_10_0 VSS WL10 BL0 VSS bk_port
Xport_10_1 VDDA WL10 BL1 VSS bk_port
Xport_10_2 VSS WL10 BL2 VSS bk_port
Xport_10_3 VDDA WL10 BL3 VSS bk_port
Xport_10_4 VSS WL10 BL4 VSS bk_port
Xport_10_5 VDDA WL10 BL5 VSS bk_port
Xport_10_6 VSS WL10 BL6 VSS bk_port
Xport_10_7 VDDA WL10 BL7 VSS bk_port
Xport_10_8 VSS WL10 BL8 VSS bk_port
Xport_10_9 VDDA WL10 BL9 VSS bk_port
Xport_10_10 VSS WL10 BL10 VSS bk_port
Xport_10_11 VDDA WL10 BL11 VSS bk_port
Xport_10_12 VSS WL10 BL12 VSS bk_port
Xport_10_13 VDDA WL10 BL13 VSS bk_port
Xport_10_14 VSS WL10 BL14 VSS bk_port
Xport_10_15 VDDA WL10 BL15 VSS bk_port
Xport_11_0 VDDA WL11 BL0 VSS bk_port
Xport_11_1 VSS WL11 BL1 VSS bk_port
Xport_11_2 VDDA WL11 BL2 VSS bk_port
Xport_11_3 VSS WL11 BL3 VSS bk_port
Xport_11_4 VDDA WL11 BL4 VSS bk_port
Xport_11_5 VSS WL11 BL5 VSS bk_port
Xport_11_6 VDDA WL11 BL6 VSS bk_port
Xport_11_7 VSS WL11 BL7 VSS bk_port
Xport_11_8 VDDA WL11 BL8 VSS bk_port
Xport_11_9 VSS WL11 BL9 VSS bk_port
Xport_11_10 VDDA WL11 BL10 VSS bk_port
Xport_11_11 VSS WL11 BL11 VSS bk_port
Xport_11_12 VDDA WL11 BL12 VSS bk_port
Xport_11_13 VSS WL11 BL13 VSS bk_port
Xport_11_14 VDDA WL11 BL14 VSS bk_port
Xport_11_15 VSS WL11 BL15 VSS bk_port
Xport_12_0 VSS WL12 BL0 VSS bk_port
Xport_12_1 VDDA WL12 BL1 VSS bk_port
Xport_12_2 VSS WL12 BL2 VSS bk_port
Xport_12_3 VDDA WL12 BL3 VSS bk_port
Xport_12_4 VSS WL12 BL4 VSS bk_port
Xport_12_5 VDDA WL12 BL5 VSS bk_port
Xport_12_6 VSS WL12 BL6 VSS bk_port
Xport_12_7 VDDA WL12 BL7 VSS bk_port
Xport_12_8 VSS WL12 BL8 VSS bk_port
Xport_12_9 VDDA WL12 BL9 VSS bk_port
Xport_12_10 VSS WL12 BL10 VSS bk_port
Xport_12_11 VDDA WL12 BL11 VSS bk_port
Xport_12_12 VSS WL12 BL12 VSS bk_port
Xport_12_13 VDDA WL12 BL13 VSS bk_port
Xport_12_14 VSS WL12 BL14 VSS bk_port
Xport_12_15 VDDA WL12 BL15 VSS bk_port
Xport_13_0 VDDA WL13 BL0 VSS bk_port
Xport_13_1 VSS WL13 BL1 VSS bk_port
Xport_13_2 VDDA WL13 BL2 VSS bk_port
Xport_13_3 VSS WL13 BL3 VSS bk_port
Xport_13_4 VDDA WL13 BL4 VSS bk_port
Xport_13_5 VSS WL13 BL5 VSS bk_port
Xport_13_6 VDDA WL13 BL6 VSS bk_port
Xport_13_7 VSS WL13 BL7 VSS bk_port
Xport_13_8 VDDA WL13 BL8 VSS bk_port
Xport_13_9 VSS WL13 BL9 VSS bk_port
Xport_13_10 VDDA WL13 BL10 VSS bk_port
Xport_13_11 VSS WL13 BL11 VSS bk_port
Xport_13_12 VDDA WL13 BL12 VSS bk_port
Xport_13_13 VSS WL13 BL13 VSS bk_port
Xport_13_14 VDDA WL13 BL14 VSS bk_port
Xport_13_15 VSS WL13 BL15 VSS bk_port
Xport_14_0 VSS WL14 BL0 VSS bk_port
Xport_14_1 VDDA WL14 BL1 VSS bk_port
Xport_14_2 VSS WL14 BL2 VSS bk_port
Xport_14_3 VDDA WL14 BL3 VSS bk_port
Xport_14_4 VSS WL14 BL4 VSS bk_port
Xport_14_5 VDDA WL14 BL5 VSS bk_port
Xport_14_6 VSS WL14 BL6 VSS bk_port
Xport_14_7 VDDA WL14 BL7 VSS bk_port
Xport_14_8 VSS WL14 BL8 VSS bk_port
Xport_14_9 VDDA WL14 BL9 VSS bk_port
Xport_14_10 VSS WL14 BL10 VSS bk_port
Xport_14_11 VDDA WL14 BL11 VSS bk_port
Xport_14_12 VSS WL14 BL12 VSS bk_port
Xport_14_13 VDDA WL14 BL13 VSS bk_port
Xport_14_14 VSS WL14 BL14 VSS bk_port
Xport_14_15 VDDA WL14 BL15 VSS bk_port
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

* static current of the 240 cells left out
Xload0 VDDA VNW VSS bk_load
Xload1 VDDA VNW VSS bk_load
Xload2 VDDA VNW VSS bk_load
Xload3 VDDA VNW VSS bk_load
Xload4 VDDA VNW VSS bk_load
Xload5 VDDA VNW VSS bk_load
Xload6 VDDA VNW VSS bk_load
Xload7 VDDA VNW VSS bk_load
Xload8 VDDA VNW VSS bk_load
Xload9 VDDA VNW VSS bk_load
Xload10 VDDA VNW VSS bk_load
Xload11 VDDA VNW VSS bk_load
Xload12 VDDA VNW VSS bk_load
Xload13 VDDA VNW VSS bk_load
Xload14 VDDA VNW VSS bk_load

* wire loads
Cwire_wl0 WL0 VSS 21f
Cwire_wl1 WL1 VSS 21f
Cwire_wl2 WL2 VSS 21f
Cwire_wl3 WL3 VSS 21f
Cwire_wl4 WL4 VSS 21f
Cwire_wl5 WL5 VSS 21f
Cwire_wl6 WL6 VSS 21f
Cwire_wl7 WL7 VSS 21f
Cwire_wl8 WL8 VSS 21f
Cwire_wl9 WL9 VSS 21f
Cwire_wl10 WL10 VSS 21f
Cwire_wl11 WL11 VSS 21f
Cwire_wl12 WL12 VSS 21f
Cwire_wl13 WL13 VSS 21f
Cwire_wl14 WL14 VSS 21f
Cwire_wl15 WL15 VSS 21f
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
.ends bk_array_row

* bk_array_ones: read ports only, row 15 holding ones (written by spice/gen_array.py, do not edit)
.subckt bk_array_ones VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

Xport_0_0 VSS WL0 BL0 VSS bk_port
Xport_0_1 VSS WL0 BL1 VSS bk_port
Xport_0_2 VSS WL0 BL2 VSS bk_port
Xport_0_3 VSS WL0 BL3 VSS bk_port
Xport_0_4 VSS WL0 BL4 VSS bk_port
Xport_0_5 VSS WL0 BL5 VSS bk_port
Xport_0_6 VSS WL0 BL6 VSS bk_port
Xport_0_7 VSS WL0 BL7 VSS bk_port
Xport_0_8 VSS WL0 BL8 VSS bk_port
Xport_0_9 VSS WL0 BL9 VSS bk_port
Xport_0_10 VSS WL0 BL10 VSS bk_port
Xport_0_11 VSS WL0 BL11 VSS bk_port
Xport_0_12 VSS WL0 BL12 VSS bk_port
Xport_0_13 VSS WL0 BL13 VSS bk_port
Xport_0_14 VSS WL0 BL14 VSS bk_port
Xport_0_15 VSS WL0 BL15 VSS bk_port
Xport_1_0 VSS WL1 BL0 VSS bk_port
Xport_1_1 VSS WL1 BL1 VSS bk_port
Xport_1_2 VSS WL1 BL2 VSS bk_port
Xport_1_3 VSS WL1 BL3 VSS bk_port
Xport_1_4 VSS WL1 BL4 VSS bk_port
Xport_1_5 VSS WL1 BL5 VSS bk_port
Xport_1_6 VSS WL1 BL6 VSS bk_port
Xport_1_7 VSS WL1 BL7 VSS bk_port
Xport_1_8 VSS WL1 BL8 VSS bk_port
Xport_1_9 VSS WL1 BL9 VSS bk_port
Xport_1_10 VSS WL1 BL10 VSS bk_port
Xport_1_11 VSS WL1 BL11 VSS bk_port
Xport_1_12 VSS WL1 BL12 VSS bk_port
Xport_1_13 VSS WL1 BL13 VSS bk_port
Xport_1_14 VSS WL1 BL14 VSS bk_port
Xport_1_15 VSS WL1 BL15 VSS bk_port
Xport_2_0 VSS WL2 BL0 VSS bk_port
Xport_2_1 VSS WL2 BL1 VSS bk_port
Xport_2_2 VSS WL2 BL2 VSS bk_port
Xport_2_3 VSS WL2 BL3 VSS bk_port
Xport_2_4 VSS WL2 BL4 VSS bk_port
Xport_2_5 VSS WL2 BL5 VSS bk_port
Xport_2_6 VSS WL2 BL6 VSS bk_port
Xport_2_7 VSS WL2 BL7 VSS bk_port
Xport_2_8 VSS WL2 BL8 VSS bk_port
Xport_2_9 VSS WL2 BL9 VSS bk_port
Xport_2_10 VSS WL2 BL10 VSS bk_port
Xport_2_11 VSS WL2 BL11 VSS bk_port
Xport_2_12 VSS WL2 BL12 VSS bk_port
Xport_2_13 VSS WL2 BL13 VSS bk_port
Xport_2_14 VSS WL2 BL14 VSS bk_port
Xport_2_15 VSS WL2 BL15 VSS bk_port
Xport_3_0 VSS WL3 BL0 VSS bk_port
Xport_3_1 VSS WL3 BL1 VSS bk_port
Xport_3_2 VSS WL3 BL2 VSS bk_port
Xport_3_3 VSS WL3 BL3 VSS bk_port
Xport_3_4 VSS WL3 BL4 VSS bk_port
Xport_3_5 VSS WL3 BL5 VSS bk_port
Xport_3_6 VSS WL3 BL6 VSS bk_port
Xport_3_7 VSS WL3 BL7 VSS bk_port
Xport_3_8 VSS WL3 BL8 VSS bk_port
Xport_3_9 VSS WL3 BL9 VSS bk_port
Xport_3_10 VSS WL3 BL10 VSS bk_port
Xport_3_11 VSS WL3 BL11 VSS bk_port
Xport_3_12 VSS WL3 BL12 VSS bk_port
Xport_3_13 VSS WL3 BL13 VSS bk_port
Xport_3_14 VSS WL3 BL14 VSS bk_port
Xport_3_15 VSS WL3 BL15 VSS bk_port
Xport_4_0 VSS WL4 BL0 VSS bk_port
Xport_4_1 VSS WL4 BL1 VSS bk_port
Xport_4_2 VSS WL4 BL2 VSS bk_port
Xport_4_3 VSS WL4 BL3 VSS bk_port
Xport_4_4 VSS WL4 BL4 VSS bk_port
Xport_4_5 VSS WL4 BL5 VSS bk_port
Xport_4_6 VSS WL4 BL6 VSS bk_port
Xport_4_7 VSS WL4 BL7 VSS bk_port
Xport_4_8 VSS WL4 BL8 VSS bk_port
Xport_4_9 VSS WL4 BL9 VSS bk_port
Xport_4_10 VSS WL4 BL10 VSS bk_port
Xport_4_11 VSS WL4 BL11 VSS bk_port
Xport_4_12 VSS WL4 BL12 VSS bk_port
Xport_4_13 VSS WL4 BL13 VSS bk_port
Xport_4_14 VSS WL4 BL14 VSS bk_port
Xport_4_15 VSS WL4 BL15 VSS bk_port
Xport_5_0 VSS WL5 BL0 VSS bk_port
Xport_5_1 VSS WL5 BL1 VSS bk_port
Xport_5_2 VSS WL5 BL2 VSS bk_port
Xport_5_3 VSS WL5 BL3 VSS bk_port
Xport_5_4 VSS WL5 BL4 VSS bk_port
Xport_5_5 VSS WL5 BL5 VSS bk_port
Xport_5_6 VSS WL5 BL6 VSS bk_port
Xport_5_7 VSS WL5 BL7 VSS bk_port
Xport_5_8 VSS WL5 BL8 VSS bk_port
Xport_5_9 VSS WL5 BL9 VSS bk_port
Xport_5_10 VSS WL5 BL10 VSS bk_port
Xport_5_11 VSS WL5 BL11 VSS bk_port
Xport_5_12 VSS WL5 BL12 VSS bk_port
Xport_5_13 VSS WL5 BL13 VSS bk_port
Xport_5_14 VSS WL5 BL14 VSS bk_port
Xport_5_15 VSS WL5 BL15 VSS bk_port
Xport_6_0 VSS WL6 BL0 VSS bk_port
Xport_6_1 VSS WL6 BL1 VSS bk_port
Xport_6_2 VSS WL6 BL2 VSS bk_port
Xport_6_3 VSS WL6 BL3 VSS bk_port
Xport_6_4 VSS WL6 BL4 VSS bk_port
Xport_6_5 VSS WL6 BL5 VSS bk_port
Xport_6_6 VSS WL6 BL6 VSS bk_port
Xport_6_7 VSS WL6 BL7 VSS bk_port
Xport_6_8 VSS WL6 BL8 VSS bk_port
Xport_6_9 VSS WL6 BL9 VSS bk_port
Xport_6_10 VSS WL6 BL10 VSS bk_port
Xport_6_11 VSS WL6 BL11 VSS bk_port
Xport_6_12 VSS WL6 BL12 VSS bk_port
Xport_6_13 VSS WL6 BL13 VSS bk_port
Xport_6_14 VSS WL6 BL14 VSS bk_port
Xport_6_15 VSS WL6 BL15 VSS bk_port
Xport_7_0 VSS WL7 BL0 VSS bk_port
Xport_7_1 VSS WL7 BL1 VSS bk_port
Xport_7_2 VSS WL7 BL2 VSS bk_port
Xport_7_3 VSS WL7 BL3 VSS bk_port
Xport_7_4 VSS WL7 BL4 VSS bk_port
Xport_7_5 VSS WL7 BL5 VSS bk_port
Xport_7_6 VSS WL7 BL6 VSS bk_port
Xport_7_7 VSS WL7 BL7 VSS bk_port
Xport_7_8 VSS WL7 BL8 VSS bk_port
Xport_7_9 VSS WL7 BL9 VSS bk_port
Xport_7_10 VSS WL7 BL10 VSS bk_port
Xport_7_11 VSS WL7 BL11 VSS bk_port
Xport_7_12 VSS WL7 BL12 VSS bk_port
Xport_7_13 VSS WL7 BL13 VSS bk_port
Xport_7_14 VSS WL7 BL14 VSS bk_port
Xport_7_15 VSS WL7 BL15 VSS bk_port
Xport_8_0 VSS WL8 BL0 VSS bk_port
Xport_8_1 VSS WL8 BL1 VSS bk_port
Xport_8_2 VSS WL8 BL2 VSS bk_port
Xport_8_3 VSS WL8 BL3 VSS bk_port
Xport_8_4 VSS WL8 BL4 VSS bk_port
Xport_8_5 VSS WL8 BL5 VSS bk_port
Xport_8_6 VSS WL8 BL6 VSS bk_port
Xport_8_7 VSS WL8 BL7 VSS bk_port
Xport_8_8 VSS WL8 BL8 VSS bk_port
Xport_8_9 VSS WL8 BL9 VSS bk_port
Xport_8_10 VSS WL8 BL10 VSS bk_port
Xport_8_11 VSS WL8 BL11 VSS bk_port
Xport_8_12 VSS WL8 BL12 VSS bk_port
Xport_8_13 VSS WL8 BL13 VSS bk_port
Xport_8_14 VSS WL8 BL14 VSS bk_port
Xport_8_15 VSS WL8 BL15 VSS bk_port
Xport_9_0 VSS WL9 BL0 VSS bk_port
Xport_9_1 VSS WL9 BL1 VSS bk_port
Xport_9_2 VSS WL9 BL2 VSS bk_port
Xport_9_3 VSS WL9 BL3 VSS bk_port
Xport_9_4 VSS WL9 BL4 VSS bk_port
Xport_9_5 VSS WL9 BL5 VSS bk_port
Xport_9_6 VSS WL9 BL6 VSS bk_port
Xport_9_7 VSS WL9 BL7 VSS bk_port
Xport_9_8 VSS WL9 BL8 VSS bk_port
Xport_9_9 VSS WL9 BL9 VSS bk_port
Xport_9_10 VSS WL9 BL10 VSS bk_port
Xport_9_11 VSS WL9 BL11 VSS bk_port
Xport_9_12 VSS WL9 BL12 VSS bk_port
Xport_9_13 VSS WL9 BL13 VSS bk_port
Xport_9_14 VSS WL9 BL14 VSS bk_port
Xport_9_15 VSS WL9 BL15 VSS bk_port
Xport_10_0 VSS WL10 BL0 VSS bk_port
Xport_10_1 VSS WL10 BL1 VSS bk_port
Xport_10_2 VSS WL10 BL2 VSS bk_port
Xport_10_3 VSS WL10 BL3 VSS bk_port
Xport_10_4 VSS WL10 BL4 VSS bk_port
Xport_10_5 VSS WL10 BL5 VSS bk_port
Xport_10_6 VSS WL10 BL6 VSS bk_port
Xport_10_7 VSS WL10 BL7 VSS bk_port
Xport_10_8 VSS WL10 BL8 VSS bk_port
Xport_10_9 VSS WL10 BL9 VSS bk_port
Xport_10_10 VSS WL10 BL10 VSS bk_port
Xport_10_11 VSS WL10 BL11 VSS bk_port
Xport_10_12 VSS WL10 BL12 VSS bk_port
Xport_10_13 VSS WL10 BL13 VSS bk_port
Xport_10_14 VSS WL10 BL14 VSS bk_port
Xport_10_15 VSS WL10 BL15 VSS bk_port
Xport_11_0 VSS WL11 BL0 VSS bk_port
Xport_11_1 VSS WL11 BL1 VSS bk_port
Xport_11_2 VSS WL11 BL2 VSS bk_port
Xport_11_3 VSS WL11 BL3 VSS bk_port
Xport_11_4 VSS WL11 BL4 VSS bk_port
Xport_11_5 VSS WL11 BL5 VSS bk_port
Xport_11_6 VSS WL11 BL6 VSS bk_port
Xport_11_7 VSS WL11 BL7 VSS bk_port
Xport_11_8 VSS WL11 BL8 VSS bk_port
Xport_11_9 VSS WL11 BL9 VSS bk_port
Xport_11_10 VSS WL11 BL10 VSS bk_port
Xport_11_11 VSS WL11 BL11 VSS bk_port
Xport_11_12 VSS WL11 BL12 VSS bk_port
Xport_11_13 VSS WL11 BL13 VSS bk_port
Xport_11_14 VSS WL11 BL14 VSS bk_port
Xport_11_15 VSS WL11 BL15 VSS bk_port
Xport_12_0 VSS WL12 BL0 VSS bk_port
Xport_12_1 VSS WL12 BL1 VSS bk_port
Xport_12_2 VSS WL12 BL2 VSS bk_port
Xport_12_3 VSS WL12 BL3 VSS bk_port
Xport_12_4 VSS WL12 BL4 VSS bk_port
Xport_12_5 VSS WL12 BL5 VSS bk_port
Xport_12_6 VSS WL12 BL6 VSS bk_port
Xport_12_7 VSS WL12 BL7 VSS bk_port
Xport_12_8 VSS WL12 BL8 VSS bk_port
Xport_12_9 VSS WL12 BL9 VSS bk_port
Xport_12_10 VSS WL12 BL10 VSS bk_port
Xport_12_11 VSS WL12 BL11 VSS bk_port
Xport_12_12 VSS WL12 BL12 VSS bk_port
Xport_12_13 VSS WL12 BL13 VSS bk_port
Xport_12_14 VSS WL12 BL14 VSS bk_port
Xport_12_15 VSS WL12 BL15 VSS bk_port
Xport_13_0 VSS WL13 BL0 VSS bk_port
Xport_13_1 VSS WL13 BL1 VSS bk_port
Xport_13_2 VSS WL13 BL2 VSS bk_port
Xport_13_3 VSS WL13 BL3 VSS bk_port
Xport_13_4 VSS WL13 BL4 VSS bk_port
Xport_13_5 VSS WL13 BL5 VSS bk_port
Xport_13_6 VSS WL13 BL6 VSS bk_port
Xport_13_7 VSS WL13 BL7 VSS bk_port
Xport_13_8 VSS WL13 BL8 VSS bk_port
Xport_13_9 VSS WL13 BL9 VSS bk_port
Xport_13_10 VSS WL13 BL10 VSS bk_port
Xport_13_11 VSS WL13 BL11 VSS bk_port
Xport_13_12 VSS WL13 BL12 VSS bk_port
Xport_13_13 VSS WL13 BL13 VSS bk_port
Xport_13_14 VSS WL13 BL14 VSS bk_port
Xport_13_15 VSS WL13 BL15 VSS bk_port
Xport_14_0 VSS WL14 BL0 VSS bk_port
Xport_14_1 VSS WL14 BL1 VSS bk_port
Xport_14_2 VSS WL14 BL2 VSS bk_port
Xport_14_3 VSS WL14 BL3 VSS bk_port
Xport_14_4 VSS WL14 BL4 VSS bk_port
Xport_14_5 VSS WL14 BL5 VSS bk_port
Xport_14_6 VSS WL14 BL6 VSS bk_port
Xport_14_7 VSS WL14 BL7 VSS bk_port
Xport_14_8 VSS WL14 BL8 VSS bk_port
Xport_14_9 VSS WL14 BL9 VSS bk_port
Xport_14_10 VSS WL14 BL10 VSS bk_port
Xport_14_11 VSS WL14 BL11 VSS bk_port
Xport_14_12 VSS WL14 BL12 VSS bk_port
Xport_14_13 VSS WL14 BL13 VSS bk_port
Xport_14_14 VSS WL14 BL14 VSS bk_port
Xport_14_15 VSS WL14 BL15 VSS bk_port
Xport_15_0 VDDA WL15 BL0 VSS bk_port
Xport_15_1 VDDA WL15 BL1 VSS bk_port
Xport_15_2 VDDA WL15 BL2 VSS bk_port
Xport_15_3 VDDA WL15 BL3 VSS bk_port
Xport_15_4 VDDA WL15 BL4 VSS bk_port
Xport_15_5 VDDA WL15 BL5 VSS bk_port
Xport_15_6 VDDA WL15 BL6 VSS bk_port
Xport_15_7 VDDA WL15 BL7 VSS bk_port
Xport_15_8 VDDA WL15 BL8 VSS bk_port
Xport_15_9 VDDA WL15 BL9 VSS bk_port
Xport_15_10 VDDA WL15 BL10 VSS bk_port
Xport_15_11 VDDA WL15 BL11 VSS bk_port
Xport_15_12 VDDA WL15 BL12 VSS bk_port
Xport_15_13 VDDA WL15 BL13 VSS bk_port
Xport_15_14 VDDA WL15 BL14 VSS bk_port
Xport_15_15 VDDA WL15 BL15 VSS bk_port

* static current of the 256 cells left out
Xload0 VDDA VNW VSS bk_load
Xload1 VDDA VNW VSS bk_load
Xload2 VDDA VNW VSS bk_load
Xload3 VDDA VNW VSS bk_load
Xload4 VDDA VNW VSS bk_load
Xload5 VDDA VNW VSS bk_load
Xload6 VDDA VNW VSS bk_load
Xload7 VDDA VNW VSS bk_load
Xload8 VDDA VNW VSS bk_load
Xload9 VDDA VNW VSS bk_load
Xload10 VDDA VNW VSS bk_load
Xload11 VDDA VNW VSS bk_load
Xload12 VDDA VNW VSS bk_load
Xload13 VDDA VNW VSS bk_load
Xload14 VDDA VNW VSS bk_load
Xload15 VDDA VNW VSS bk_load

* wire loads
Cwire_wl0 WL0 VSS 21f
Cwire_wl1 WL1 VSS 21f
Cwire_wl2 WL2 VSS 21f
Cwire_wl3 WL3 VSS 21f
Cwire_wl4 WL4 VSS 21f
Cwire_wl5 WL5 VSS 21f
Cwire_wl6 WL6 VSS 21f
Cwire_wl7 WL7 VSS 21f
Cwire_wl8 WL8 VSS 21f
Cwire_wl9 WL9 VSS 21f
Cwire_wl10 WL10 VSS 21f
Cwire_wl11 WL11 VSS 21f
Cwire_wl12 WL12 VSS 21f
Cwire_wl13 WL13 VSS 21f
Cwire_wl14 WL14 VSS 21f
Cwire_wl15 WL15 VSS 21f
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
.ends bk_array_ones

* bk_array_data: read ports only, holding the read bench's data (written by spice/gen_array.py, do not edit)
.subckt bk_array_data VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

Xport_0_0 VDDA WL0 BL0 VSS bk_port
Xport_0_1 VSS WL0 BL1 VSS bk_port
Xport_0_2 VDDA WL0 BL2 VSS bk_port
Xport_0_3 VDDA WL0 BL3 VSS bk_port
Xport_0_4 VDDA WL0 BL4 VSS bk_port
Xport_0_5 VDDA WL0 BL5 VSS bk_port
Xport_0_6 VSS WL0 BL6 VSS bk_port
Xport_0_7 VSS WL0 BL7 VSS bk_port
Xport_0_8 VSS WL0 BL8 VSS bk_port
Xport_0_9 VSS WL0 BL9 VSS bk_port
Xport_0_10 VSS WL0 BL10 VSS bk_port
Xport_0_11 VSS WL0 BL11 VSS bk_port
Xport_0_12 VDDA WL0 BL12 VSS bk_port
Xport_0_13 VDDA WL0 BL13 VSS bk_port
Xport_0_14 VSS WL0 BL14 VSS bk_port
Xport_0_15 VDDA WL0 BL15 VSS bk_port
Xport_1_0 VSS WL1 BL0 VSS bk_port
Xport_1_1 VDDA WL1 BL1 VSS bk_port
Xport_1_2 VSS WL1 BL2 VSS bk_port
Xport_1_3 VSS WL1 BL3 VSS bk_port
Xport_1_4 VDDA WL1 BL4 VSS bk_port
Xport_1_5 VSS WL1 BL5 VSS bk_port
Xport_1_6 VSS WL1 BL6 VSS bk_port
Xport_1_7 VSS WL1 BL7 VSS bk_port
Xport_1_8 VSS WL1 BL8 VSS bk_port
Xport_1_9 VDDA WL1 BL9 VSS bk_port
Xport_1_10 VDDA WL1 BL10 VSS bk_port
Xport_1_11 VDDA WL1 BL11 VSS bk_port
Xport_1_12 VDDA WL1 BL12 VSS bk_port
Xport_1_13 VDDA WL1 BL13 VSS bk_port
Xport_1_14 VDDA WL1 BL14 VSS bk_port
Xport_1_15 VSS WL1 BL15 VSS bk_port
Xport_2_0 VSS WL2 BL0 VSS bk_port
Xport_2_1 VSS WL2 BL1 VSS bk_port
Xport_2_2 VDDA WL2 BL2 VSS bk_port
Xport_2_3 VDDA WL2 BL3 VSS bk_port
Xport_2_4 VSS WL2 BL4 VSS bk_port
Xport_2_5 VDDA WL2 BL5 VSS bk_port
Xport_2_6 VDDA WL2 BL6 VSS bk_port
Xport_2_7 VSS WL2 BL7 VSS bk_port
Xport_2_8 VDDA WL2 BL8 VSS bk_port
Xport_2_9 VDDA WL2 BL9 VSS bk_port
Xport_2_10 VDDA WL2 BL10 VSS bk_port
Xport_2_11 VDDA WL2 BL11 VSS bk_port
Xport_2_12 VSS WL2 BL12 VSS bk_port
Xport_2_13 VSS WL2 BL13 VSS bk_port
Xport_2_14 VSS WL2 BL14 VSS bk_port
Xport_2_15 VSS WL2 BL15 VSS bk_port
Xport_3_0 VDDA WL3 BL0 VSS bk_port
Xport_3_1 VDDA WL3 BL1 VSS bk_port
Xport_3_2 VDDA WL3 BL2 VSS bk_port
Xport_3_3 VDDA WL3 BL3 VSS bk_port
Xport_3_4 VDDA WL3 BL4 VSS bk_port
Xport_3_5 VSS WL3 BL5 VSS bk_port
Xport_3_6 VSS WL3 BL6 VSS bk_port
Xport_3_7 VDDA WL3 BL7 VSS bk_port
Xport_3_8 VSS WL3 BL8 VSS bk_port
Xport_3_9 VSS WL3 BL9 VSS bk_port
Xport_3_10 VDDA WL3 BL10 VSS bk_port
Xport_3_11 VSS WL3 BL11 VSS bk_port
Xport_3_12 VSS WL3 BL12 VSS bk_port
Xport_3_13 VSS WL3 BL13 VSS bk_port
Xport_3_14 VSS WL3 BL14 VSS bk_port
Xport_3_15 VDDA WL3 BL15 VSS bk_port
Xport_4_0 VDDA WL4 BL0 VSS bk_port
Xport_4_1 VDDA WL4 BL1 VSS bk_port
Xport_4_2 VSS WL4 BL2 VSS bk_port
Xport_4_3 VSS WL4 BL3 VSS bk_port
Xport_4_4 VSS WL4 BL4 VSS bk_port
Xport_4_5 VSS WL4 BL5 VSS bk_port
Xport_4_6 VSS WL4 BL6 VSS bk_port
Xport_4_7 VSS WL4 BL7 VSS bk_port
Xport_4_8 VDDA WL4 BL8 VSS bk_port
Xport_4_9 VDDA WL4 BL9 VSS bk_port
Xport_4_10 VSS WL4 BL10 VSS bk_port
Xport_4_11 VDDA WL4 BL11 VSS bk_port
Xport_4_12 VDDA WL4 BL12 VSS bk_port
Xport_4_13 VSS WL4 BL13 VSS bk_port
Xport_4_14 VDDA WL4 BL14 VSS bk_port
Xport_4_15 VDDA WL4 BL15 VSS bk_port
Xport_5_0 VDDA WL5 BL0 VSS bk_port
Xport_5_1 VSS WL5 BL1 VSS bk_port
Xport_5_2 VSS WL5 BL2 VSS bk_port
Xport_5_3 VSS WL5 BL3 VSS bk_port
Xport_5_4 VSS WL5 BL4 VSS bk_port
Xport_5_5 VDDA WL5 BL5 VSS bk_port
Xport_5_6 VDDA WL5 BL6 VSS bk_port
Xport_5_7 VDDA WL5 BL7 VSS bk_port
Xport_5_8 VDDA WL5 BL8 VSS bk_port
Xport_5_9 VDDA WL5 BL9 VSS bk_port
Xport_5_10 VDDA WL5 BL10 VSS bk_port
Xport_5_11 VSS WL5 BL11 VSS bk_port
Xport_5_12 VSS WL5 BL12 VSS bk_port
Xport_5_13 VDDA WL5 BL13 VSS bk_port
Xport_5_14 VSS WL5 BL14 VSS bk_port
Xport_5_15 VSS WL5 BL15 VSS bk_port
Xport_6_0 VSS WL6 BL0 VSS bk_port
Xport_6_1 VDDA WL6 BL1 VSS bk_port
Xport_6_2 VDDA WL6 BL2 VSS bk_port
Xport_6_3 VSS WL6 BL3 VSS bk_port
Xport_6_4 VDDA WL6 BL4 VSS bk_port
Xport_6_5 VDDA WL6 BL5 VSS bk_port
Xport_6_6 VDDA WL6 BL6 VSS bk_port
Xport_6_7 VDDA WL6 BL7 VSS bk_port
Xport_6_8 VSS WL6 BL8 VSS bk_port
Xport_6_9 VSS WL6 BL9 VSS bk_port
Xport_6_10 VSS WL6 BL10 VSS bk_port
Xport_6_11 VSS WL6 BL11 VSS bk_port
Xport_6_12 VSS WL6 BL12 VSS bk_port
Xport_6_13 VSS WL6 BL13 VSS bk_port
Xport_6_14 VDDA WL6 BL14 VSS bk_port
Xport_6_15 VDDA WL6 BL15 VSS bk_port
Xport_7_0 VDDA WL7 BL0 VSS bk_port
Xport_7_1 VSS WL7 BL1 VSS bk_port
Xport_7_2 VSS WL7 BL2 VSS bk_port
Xport_7_3 VDDA WL7 BL3 VSS bk_port
Xport_7_4 VSS WL7 BL4 VSS bk_port
Xport_7_5 VSS WL7 BL5 VSS bk_port
Xport_7_6 VDDA WL7 BL6 VSS bk_port
Xport_7_7 VSS WL7 BL7 VSS bk_port
Xport_7_8 VSS WL7 BL8 VSS bk_port
Xport_7_9 VSS WL7 BL9 VSS bk_port
Xport_7_10 VSS WL7 BL10 VSS bk_port
Xport_7_11 VDDA WL7 BL11 VSS bk_port
Xport_7_12 VDDA WL7 BL12 VSS bk_port
Xport_7_13 VDDA WL7 BL13 VSS bk_port
Xport_7_14 VDDA WL7 BL14 VSS bk_port
Xport_7_15 VDDA WL7 BL15 VSS bk_port
Xport_8_0 VSS WL8 BL0 VSS bk_port
Xport_8_1 VSS WL8 BL1 VSS bk_port
Xport_8_2 VSS WL8 BL2 VSS bk_port
Xport_8_3 VSS WL8 BL3 VSS bk_port
Xport_8_4 VDDA WL8 BL4 VSS bk_port
Xport_8_5 VDDA WL8 BL5 VSS bk_port
Xport_8_6 VSS WL8 BL6 VSS bk_port
Xport_8_7 VDDA WL8 BL7 VSS bk_port
Xport_8_8 VDDA WL8 BL8 VSS bk_port
Xport_8_9 VSS WL8 BL9 VSS bk_port
Xport_8_10 VDDA WL8 BL10 VSS bk_port
Xport_8_11 VDDA WL8 BL11 VSS bk_port
Xport_8_12 VDDA WL8 BL12 VSS bk_port
Xport_8_13 VDDA WL8 BL13 VSS bk_port
Xport_8_14 VSS WL8 BL14 VSS bk_port
Xport_8_15 VSS WL8 BL15 VSS bk_port
Xport_9_0 VSS WL9 BL0 VSS bk_port
Xport_9_1 VDDA WL9 BL1 VSS bk_port
Xport_9_2 VDDA WL9 BL2 VSS bk_port
Xport_9_3 VDDA WL9 BL3 VSS bk_port
Xport_9_4 VDDA WL9 BL4 VSS bk_port
Xport_9_5 VDDA WL9 BL5 VSS bk_port
Xport_9_6 VDDA WL9 BL6 VSS bk_port
Xport_9_7 VSS WL9 BL7 VSS bk_port
Xport_9_8 VSS WL9 BL8 VSS bk_port
Xport_9_9 VDDA WL9 BL9 VSS bk_port
Xport_9_10 VSS WL9 BL10 VSS bk_port
Xport_9_11 VSS WL9 BL11 VSS bk_port
Xport_9_12 VDDA WL9 BL12 VSS bk_port
Xport_9_13 VSS WL9 BL13 VSS bk_port
Xport_9_14 VSS WL9 BL14 VSS bk_port
Xport_9_15 VSS WL9 BL15 VSS bk_port
Xport_10_0 VDDA WL10 BL0 VSS bk_port
Xport_10_1 VDDA WL10 BL1 VSS bk_port
Xport_10_2 VDDA WL10 BL2 VSS bk_port
Xport_10_3 VDDA WL10 BL3 VSS bk_port
Xport_10_4 VSS WL10 BL4 VSS bk_port
Xport_10_5 VSS WL10 BL5 VSS bk_port
Xport_10_6 VSS WL10 BL6 VSS bk_port
Xport_10_7 VSS WL10 BL7 VSS bk_port
Xport_10_8 VSS WL10 BL8 VSS bk_port
Xport_10_9 VSS WL10 BL9 VSS bk_port
Xport_10_10 VDDA WL10 BL10 VSS bk_port
Xport_10_11 VDDA WL10 BL11 VSS bk_port
Xport_10_12 VSS WL10 BL12 VSS bk_port
Xport_10_13 VDDA WL10 BL13 VSS bk_port
Xport_10_14 VDDA WL10 BL14 VSS bk_port
Xport_10_15 VSS WL10 BL15 VSS bk_port
Xport_11_0 VSS WL11 BL0 VSS bk_port
Xport_11_1 VSS WL11 BL1 VSS bk_port
Xport_11_2 VDDA WL11 BL2 VSS bk_port
Xport_11_3 VSS WL11 BL3 VSS bk_port
Xport_11_4 VSS WL11 BL4 VSS bk_port
Xport_11_5 VSS WL11 BL5 VSS bk_port
Xport_11_6 VSS WL11 BL6 VSS bk_port
Xport_11_7 VDDA WL11 BL7 VSS bk_port
Xport_11_8 VDDA WL11 BL8 VSS bk_port
Xport_11_9 VDDA WL11 BL9 VSS bk_port
Xport_11_10 VDDA WL11 BL10 VSS bk_port
Xport_11_11 VDDA WL11 BL11 VSS bk_port
Xport_11_12 VDDA WL11 BL12 VSS bk_port
Xport_11_13 VSS WL11 BL13 VSS bk_port
Xport_11_14 VSS WL11 BL14 VSS bk_port
Xport_11_15 VDDA WL11 BL15 VSS bk_port
Xport_12_0 VDDA WL12 BL0 VSS bk_port
Xport_12_1 VDDA WL12 BL1 VSS bk_port
Xport_12_2 VSS WL12 BL2 VSS bk_port
Xport_12_3 VDDA WL12 BL3 VSS bk_port
Xport_12_4 VDDA WL12 BL4 VSS bk_port
Xport_12_5 VSS WL12 BL5 VSS bk_port
Xport_12_6 VDDA WL12 BL6 VSS bk_port
Xport_12_7 VDDA WL12 BL7 VSS bk_port
Xport_12_8 VDDA WL12 BL8 VSS bk_port
Xport_12_9 VDDA WL12 BL9 VSS bk_port
Xport_12_10 VSS WL12 BL10 VSS bk_port
Xport_12_11 VSS WL12 BL11 VSS bk_port
Xport_12_12 VSS WL12 BL12 VSS bk_port
Xport_12_13 VSS WL12 BL13 VSS bk_port
Xport_12_14 VSS WL12 BL14 VSS bk_port
Xport_12_15 VSS WL12 BL15 VSS bk_port
Xport_13_0 VDDA WL13 BL0 VSS bk_port
Xport_13_1 VDDA WL13 BL1 VSS bk_port
Xport_13_2 VDDA WL13 BL2 VSS bk_port
Xport_13_3 VSS WL13 BL3 VSS bk_port
Xport_13_4 VSS WL13 BL4 VSS bk_port
Xport_13_5 VDDA WL13 BL5 VSS bk_port
Xport_13_6 VSS WL13 BL6 VSS bk_port
Xport_13_7 VSS WL13 BL7 VSS bk_port
Xport_13_8 VDDA WL13 BL8 VSS bk_port
Xport_13_9 VSS WL13 BL9 VSS bk_port
Xport_13_10 VSS WL13 BL10 VSS bk_port
Xport_13_11 VSS WL13 BL11 VSS bk_port
Xport_13_12 VSS WL13 BL12 VSS bk_port
Xport_13_13 VDDA WL13 BL13 VSS bk_port
Xport_13_14 VDDA WL13 BL14 VSS bk_port
Xport_13_15 VDDA WL13 BL15 VSS bk_port
Xport_14_0 VSS WL14 BL0 VSS bk_port
Xport_14_1 VSS WL14 BL1 VSS bk_port
Xport_14_2 VSS WL14 BL2 VSS bk_port
Xport_14_3 VSS WL14 BL3 VSS bk_port
Xport_14_4 VSS WL14 BL4 VSS bk_port
Xport_14_5 VSS WL14 BL5 VSS bk_port
Xport_14_6 VDDA WL14 BL6 VSS bk_port
Xport_14_7 VDDA WL14 BL7 VSS bk_port
Xport_14_8 VSS WL14 BL8 VSS bk_port
Xport_14_9 VDDA WL14 BL9 VSS bk_port
Xport_14_10 VDDA WL14 BL10 VSS bk_port
Xport_14_11 VSS WL14 BL11 VSS bk_port
Xport_14_12 VDDA WL14 BL12 VSS bk_port
Xport_14_13 VDDA WL14 BL13 VSS bk_port
Xport_14_14 VDDA WL14 BL14 VSS bk_port
Xport_14_15 VDDA WL14 BL15 VSS bk_port
Xport_15_0 VSS WL15 BL0 VSS bk_port
Xport_15_1 VSS WL15 BL1 VSS bk_port
Xport_15_2 VSS WL15 BL2 VSS bk_port
Xport_15_3 VDDA WL15 BL3 VSS bk_port
Xport_15_4 VDDA WL15 BL4 VSS bk_port
Xport_15_5 VDDA WL15 BL5 VSS bk_port
Xport_15_6 VDDA WL15 BL6 VSS bk_port
Xport_15_7 VDDA WL15 BL7 VSS bk_port
Xport_15_8 VDDA WL15 BL8 VSS bk_port
Xport_15_9 VSS WL15 BL9 VSS bk_port
Xport_15_10 VSS WL15 BL10 VSS bk_port
Xport_15_11 VDDA WL15 BL11 VSS bk_port
Xport_15_12 VSS WL15 BL12 VSS bk_port
Xport_15_13 VSS WL15 BL13 VSS bk_port
Xport_15_14 VDDA WL15 BL14 VSS bk_port
Xport_15_15 VSS WL15 BL15 VSS bk_port

* static current of the 256 cells left out
Xload0 VDDA VNW VSS bk_load
Xload1 VDDA VNW VSS bk_load
Xload2 VDDA VNW VSS bk_load
Xload3 VDDA VNW VSS bk_load
Xload4 VDDA VNW VSS bk_load
Xload5 VDDA VNW VSS bk_load
Xload6 VDDA VNW VSS bk_load
Xload7 VDDA VNW VSS bk_load
Xload8 VDDA VNW VSS bk_load
Xload9 VDDA VNW VSS bk_load
Xload10 VDDA VNW VSS bk_load
Xload11 VDDA VNW VSS bk_load
Xload12 VDDA VNW VSS bk_load
Xload13 VDDA VNW VSS bk_load
Xload14 VDDA VNW VSS bk_load
Xload15 VDDA VNW VSS bk_load

* wire loads
Cwire_wl0 WL0 VSS 21f
Cwire_wl1 WL1 VSS 21f
Cwire_wl2 WL2 VSS 21f
Cwire_wl3 WL3 VSS 21f
Cwire_wl4 WL4 VSS 21f
Cwire_wl5 WL5 VSS 21f
Cwire_wl6 WL6 VSS 21f
Cwire_wl7 WL7 VSS 21f
Cwire_wl8 WL8 VSS 21f
Cwire_wl9 WL9 VSS 21f
Cwire_wl10 WL10 VSS 21f
Cwire_wl11 WL11 VSS 21f
Cwire_wl12 WL12 VSS 21f
Cwire_wl13 WL13 VSS 21f
Cwire_wl14 WL14 VSS 21f
Cwire_wl15 WL15 VSS 21f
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
.ends bk_array_data
