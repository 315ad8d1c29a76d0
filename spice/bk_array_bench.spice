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
.ends bk_array_cross

* bk_array_wake: cells on row 15, the idle ports folded (written by spice/gen_array.py, do not edit)
.subckt bk_array_wake VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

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

* idle ports, folded
XMidle0_0_1 BL0 VSS idle_0_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_0_1 idle_0_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_0_0 BL0 VSS idle_0_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_0_0 idle_0_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_1_1 BL1 VSS idle_1_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_1_1 idle_1_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_1_0 BL1 VSS idle_1_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_1_0 idle_1_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_2_1 BL2 VSS idle_2_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_2_1 idle_2_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_2_0 BL2 VSS idle_2_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_2_0 idle_2_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_3_1 BL3 VSS idle_3_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_3_1 idle_3_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_3_0 BL3 VSS idle_3_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_3_0 idle_3_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_4_1 BL4 VSS idle_4_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_4_1 idle_4_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_4_0 BL4 VSS idle_4_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_4_0 idle_4_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_5_1 BL5 VSS idle_5_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_5_1 idle_5_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_5_0 BL5 VSS idle_5_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_5_0 idle_5_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_6_1 BL6 VSS idle_6_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_6_1 idle_6_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_6_0 BL6 VSS idle_6_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_6_0 idle_6_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_7_1 BL7 VSS idle_7_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_7_1 idle_7_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_7_0 BL7 VSS idle_7_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_7_0 idle_7_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_8_1 BL8 VSS idle_8_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_8_1 idle_8_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_8_0 BL8 VSS idle_8_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_8_0 idle_8_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_9_1 BL9 VSS idle_9_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_9_1 idle_9_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_9_0 BL9 VSS idle_9_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_9_0 idle_9_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_10_1 BL10 VSS idle_10_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_10_1 idle_10_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_10_0 BL10 VSS idle_10_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_10_0 idle_10_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_11_1 BL11 VSS idle_11_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_11_1 idle_11_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_11_0 BL11 VSS idle_11_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_11_0 idle_11_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_12_1 BL12 VSS idle_12_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_12_1 idle_12_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_12_0 BL12 VSS idle_12_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_12_0 idle_12_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_13_1 BL13 VSS idle_13_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_13_1 idle_13_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_13_0 BL13 VSS idle_13_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_13_0 idle_13_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_14_1 BL14 VSS idle_14_1 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_14_1 idle_14_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94
XMidle0_14_0 BL14 VSS idle_14_0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_14_0 idle_14_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_15_1 BL15 VSS idle_15_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.976 as=0.504 pd=11.36 ps=5.76
XMidle1_15_1 idle_15_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.504 as=0.976 pd=5.76 ps=11.36
XMidle0_15_0 BL15 VSS idle_15_0 VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.854 as=0.441 pd=9.94 ps=5.04
XMidle1_15_0 idle_15_0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.441 as=0.854 pd=5.04 ps=9.94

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
.ends bk_array_wake

* bk_array_ones_folded: read ports of row 15 holding ones, the others folded (written by spice/gen_array.py, do not edit)
.subckt bk_array_ones_folded VDDA VNW VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15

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

* idle ports, folded
XMB_0_vss BL0 VSS idle_0_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_0_vss idle_0_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_1_vss BL1 VSS idle_1_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_1_vss idle_1_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_2_vss BL2 VSS idle_2_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_2_vss idle_2_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_3_vss BL3 VSS idle_3_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_3_vss idle_3_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_4_vss BL4 VSS idle_4_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_4_vss idle_4_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_5_vss BL5 VSS idle_5_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_5_vss idle_5_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_6_vss BL6 VSS idle_6_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_6_vss idle_6_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_7_vss BL7 VSS idle_7_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_7_vss idle_7_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_8_vss BL8 VSS idle_8_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_8_vss idle_8_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_9_vss BL9 VSS idle_9_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_9_vss idle_9_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_10_vss BL10 VSS idle_10_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_10_vss idle_10_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_11_vss BL11 VSS idle_11_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_11_vss idle_11_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_12_vss BL12 VSS idle_12_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_12_vss idle_12_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_13_vss BL13 VSS idle_13_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_13_vss idle_13_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_14_vss BL14 VSS idle_14_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_14_vss idle_14_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15
XMB_15_vss BL15 VSS idle_15_vss VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=15 m=15
XMG_15_vss idle_15_vss VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=15 m=15

* static current of the 256 cells left out, bk_load 16 times over
XMP_load load_mid load_mid VDDA VNW sky130_fd_pr__pfet_01v8 w=33.6 l=0.6 ad=9.76 as=9.76 pd=113.6 ps=113.6 mult=16 m=16
XMN_load load_mid VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 ad=134.4 as=206.4 pd=1049.6 ps=1577.6 mult=16 m=16
XMD_load VDDA load_mid VDDA VNW sky130_fd_pr__pfet_01v8 w=20.16 l=0.6 ad=5.856 as=5.856 pd=68.16 ps=68.16 mult=16 m=16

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
.ends bk_array_ones_folded
