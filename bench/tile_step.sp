tile_step: DR-8, the extracted tile's bitlines stepped by 0.6 V sixteen times at 50 MHz, first nodes watched

* supplies
Vdda vdda 0 {vdd}
Vnw vnw 0 {vdd}
Vddd vddd 0 {vddd}

* wordlines held low by kit buffers on the controller supply, so every cell of the tile sits unselected under
* bitlines that move
Vwl_in wl_in 0 0
Xwl0_drv wl_in 0 0 vddd vddd wl0 sky130_fd_sc_hd__buf_1
Xwl1_drv wl_in 0 0 vddd vddd wl1 sky130_fd_sc_hd__buf_1
Xwl2_drv wl_in 0 0 vddd vddd wl2 sky130_fd_sc_hd__buf_1
Xwl3_drv wl_in 0 0 vddd vddd wl3 sky130_fd_sc_hd__buf_1

* All four bitlines fall 0.6 V and are precharged back sixteen times, as in sixteen reads of cells holding 1
* (DR-8 asks for one bitline; four also carry the neighbours' coupling). Each falls in 1 ns, stays down 4 ns
* and rises in 0.5 ns, through 2 kohm into the rest of the column's wire.
Vbl bl_src 0 PULSE({vdd} {vdd - 0.6} 100n 1n 0.5n 4n 20n 16)
Rbl0 bl_src bl0 2k
Rbl1 bl_src bl1 2k
Rbl2 bl_src bl2 2k
Rbl3 bl_src bl3 2k
Cbl0 bl0 0 20f
Cbl1 bl1 0 20f
Cbl2 bl2 0 20f
Cbl3 bl3 0 20f

Xtile vdda vnw 0 wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bk_tile4

* Gear integration, as in the macro and wake benches, for the picoamp chain nodes
.option method=gear

.control
set num_threads=1

* outputs at the operating point
op
let supply = v(vdda)
let out_0 = v(xtile.xcell_0_0_n4)
let out_1 = v(xtile.xcell_0_1_n4)
let out_2 = v(xtile.xcell_0_2_n4)
let out_3 = v(xtile.xcell_0_3_n4)
let out_4 = v(xtile.xcell_1_0_n4)
let out_5 = v(xtile.xcell_1_1_n4)
let out_6 = v(xtile.xcell_1_2_n4)
let out_7 = v(xtile.xcell_1_3_n4)
let out_8 = v(xtile.xcell_2_0_n4)
let out_9 = v(xtile.xcell_2_1_n4)
let out_10 = v(xtile.xcell_2_2_n4)
let out_11 = v(xtile.xcell_2_3_n4)
let out_12 = v(xtile.xcell_3_0_n4)
let out_13 = v(xtile.xcell_3_1_n4)
let out_14 = v(xtile.xcell_3_2_n4)
let out_15 = v(xtile.xcell_3_3_n4)
set supply = "$&supply"

set out_0 = "$&out_0"
set out_1 = "$&out_1"
set out_2 = "$&out_2"
set out_3 = "$&out_3"
set out_4 = "$&out_4"
set out_5 = "$&out_5"
set out_6 = "$&out_6"
set out_7 = "$&out_7"
set out_8 = "$&out_8"
set out_9 = "$&out_9"
set out_10 = "$&out_10"
set out_11 = "$&out_11"
set out_12 = "$&out_12"
set out_13 = "$&out_13"
set out_14 = "$&out_14"
set out_15 = "$&out_15"
destroy all

* the sixteen steps end by 406 ns; the run goes on to 100 us, 5,000 cycles at 50 MHz
tran 1n 100u 0 20n

* largest move of any first node from its level at the start, during the steps and at the end, and the
* outputs that ended on the other side of mid-rail from the operating point. The start levels are the
* transient's first point, the operating point again, since meas and strings keep only seven digits.
let kick = 0
let drift = 0
let flips = 0
let checked = 0
let half = $supply / 2
let last = length(time) - 1
let steps = time le 500n
let d = -1
let d = abs(v(xtile.xcell_0_0_n0) - v(xtile.xcell_0_0_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_0_0_n4)[last] gt half) ne ($out_0 gt half))
let d = -1
let d = abs(v(xtile.xcell_0_1_n0) - v(xtile.xcell_0_1_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_0_1_n4)[last] gt half) ne ($out_1 gt half))
let d = -1
let d = abs(v(xtile.xcell_0_2_n0) - v(xtile.xcell_0_2_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_0_2_n4)[last] gt half) ne ($out_2 gt half))
let d = -1
let d = abs(v(xtile.xcell_0_3_n0) - v(xtile.xcell_0_3_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_0_3_n4)[last] gt half) ne ($out_3 gt half))
let d = -1
let d = abs(v(xtile.xcell_1_0_n0) - v(xtile.xcell_1_0_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_1_0_n4)[last] gt half) ne ($out_4 gt half))
let d = -1
let d = abs(v(xtile.xcell_1_1_n0) - v(xtile.xcell_1_1_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_1_1_n4)[last] gt half) ne ($out_5 gt half))
let d = -1
let d = abs(v(xtile.xcell_1_2_n0) - v(xtile.xcell_1_2_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_1_2_n4)[last] gt half) ne ($out_6 gt half))
let d = -1
let d = abs(v(xtile.xcell_1_3_n0) - v(xtile.xcell_1_3_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_1_3_n4)[last] gt half) ne ($out_7 gt half))
let d = -1
let d = abs(v(xtile.xcell_2_0_n0) - v(xtile.xcell_2_0_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_2_0_n4)[last] gt half) ne ($out_8 gt half))
let d = -1
let d = abs(v(xtile.xcell_2_1_n0) - v(xtile.xcell_2_1_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_2_1_n4)[last] gt half) ne ($out_9 gt half))
let d = -1
let d = abs(v(xtile.xcell_2_2_n0) - v(xtile.xcell_2_2_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_2_2_n4)[last] gt half) ne ($out_10 gt half))
let d = -1
let d = abs(v(xtile.xcell_2_3_n0) - v(xtile.xcell_2_3_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_2_3_n4)[last] gt half) ne ($out_11 gt half))
let d = -1
let d = abs(v(xtile.xcell_3_0_n0) - v(xtile.xcell_3_0_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_3_0_n4)[last] gt half) ne ($out_12 gt half))
let d = -1
let d = abs(v(xtile.xcell_3_1_n0) - v(xtile.xcell_3_1_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_3_1_n4)[last] gt half) ne ($out_13 gt half))
let d = -1
let d = abs(v(xtile.xcell_3_2_n0) - v(xtile.xcell_3_2_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_3_2_n4)[last] gt half) ne ($out_14 gt half))
let d = -1
let d = abs(v(xtile.xcell_3_3_n0) - v(xtile.xcell_3_3_n0)[0])
let checked = checked + (d[0] ge 0)
let kick = max(kick, vecmax(d * steps))
let drift = max(drift, d[last])
let flips = flips + ((v(xtile.xcell_3_3_n4)[last] gt half) ne ($out_15 gt half))
* A cell whose first node the transient does not hold leaves d at -1. Stop rather than print figures that
* cover fewer than the 16 cells.
if checked ne 16
  echo "tile_step: only $&checked of 16 first nodes were read"
  quit 1
end

* in nV, since echo keeps few digits
let step_mv = 1000 * ($supply - vecmin(v(bl0)))
let kick_nv = 1e9 * kick
let drift_nv = 1e9 * drift
echo "step_mv = $&step_mv"
echo "kick_nv = $&kick_nv"
echo "drift_nv = $&drift_nv"
echo "flips = $&flips"
rusage
.endc
.end
