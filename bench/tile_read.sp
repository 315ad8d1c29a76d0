tile_read: a read of the extracted tile's row 3 right after a read of its complement
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_header.spice
.include $ROOT/spice/bk_timing.spice
.include $ROOT/spice/bk_rowdec.spice
.include $ROOT/spice/bk_refcol.spice
.include $ROOT/spice/bk_precharge.spice
.include $ROOT/spice/bk_sense.spice
.include $ROOT/spice/bk_port.spice

* The tile holds rows 0 to 3 of columns 0 to 3. Read ports stand in for every other cell of the tile's
* columns, holding a checkerboard, except that row 4 holds the complement of tile row 3. Reading row 4 and
* then row 3 moves every tile column's Q. The other columns carry ports on rows 0 to 4, and the drains of
* their other 11 ports as part of the line's wire load.
* The ports on rows that are never read keep only their bitline junctions, overlaps and leakage, so each
* column's idle ports of one gate net are one kit device of each kind, drawn like bk_port's, with mult and m.

* a tile column outside the tile: row 4 and the folded rows 5 to 15 (six ports on G5, five on G6)
.subckt ports_tile WL4 BL VSS G4 G5 G6
Xport4 G4 WL4 BL VSS bk_port
XMB5 BL VSS mid5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=6 m=6
XMG5 mid5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=6 m=6
XMB6 BL VSS mid6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=5 m=5
XMG6 mid6 G6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=5 m=5
.ends ports_tile

* another column: rows 3 and 4, and the folded rows 0 to 2 (two ports on G0, one on G1)
.subckt ports_other WL3 WL4 BL VSS G0 G1 G3 G4
Xport3 G3 WL3 BL VSS bk_port
Xport4 G4 WL4 BL VSS bk_port
XMB0 BL VSS mid0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72 mult=2 m=2
XMG0 mid0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 mult=2 m=2
XMB1 BL VSS mid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMG1 mid1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
.ends ports_other

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* Row 4 of the tile columns follows the complement of tile row 3 from the operating point on. A cell's
* output stays at its rail through the reads, so the stand-in data holds still too.
Bcomplement0 complement0 0 V = v(vdda) - v(xtile.xcell_3_0_n4)
Bcomplement1 complement1 0 V = v(vdda) - v(xtile.xcell_3_1_n4)
Bcomplement2 complement2 0 V = v(vdda) - v(xtile.xcell_3_2_n4)
Bcomplement3 complement3 0 V = v(vdda) - v(xtile.xcell_3_3_n4)

* macro: periphery, tile and read ports
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xtile vdda vdd 0 wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bk_tile4
Xports0 wl4 bl0 0 complement0 vdda 0 ports_tile
Xports1 wl4 bl1 0 complement1 0 vdda ports_tile
Xports2 wl4 bl2 0 complement2 vdda 0 ports_tile
Xports3 wl4 bl3 0 complement3 0 vdda ports_tile
Xports4 wl3 wl4 bl4 0 0 vdda vdda 0 ports_other
Xports5 wl3 wl4 bl5 0 vdda 0 0 vdda ports_other
Xports6 wl3 wl4 bl6 0 0 vdda vdda 0 ports_other
Xports7 wl3 wl4 bl7 0 vdda 0 0 vdda ports_other
Xports8 wl3 wl4 bl8 0 0 vdda vdda 0 ports_other
Xports9 wl3 wl4 bl9 0 vdda 0 0 vdda ports_other
Xports10 wl3 wl4 bl10 0 0 vdda vdda 0 ports_other
Xports11 wl3 wl4 bl11 0 vdda 0 0 vdda ports_other
Xports12 wl3 wl4 bl12 0 0 vdda vdda 0 ports_other
Xports13 wl3 wl4 bl13 0 vdda 0 0 vdda ports_other
Xports14 wl3 wl4 bl14 0 0 vdda vdda 0 ports_other
Xports15 wl3 wl4 bl15 0 vdda 0 0 vdda ports_other

* Wire loads outside the tile, scaled from the extracted tile (15 fF a wordline and 5 fF a bitline across
* four cells): three times that on the lines that cross the tile, four times on the others, and 4 fF more
* on the other columns for the drains of their 11 ports left out.
Cwire_wl0 wl0 0 46f
Cwire_wl1 wl1 0 46f
Cwire_wl2 wl2 0 46f
Cwire_wl3 wl3 0 46f
Cwire_wl4 wl4 0 61f
Cwire_wl5 wl5 0 61f
Cwire_wl6 wl6 0 61f
Cwire_wl7 wl7 0 61f
Cwire_wl8 wl8 0 61f
Cwire_wl9 wl9 0 61f
Cwire_wl10 wl10 0 61f
Cwire_wl11 wl11 0 61f
Cwire_wl12 wl12 0 61f
Cwire_wl13 wl13 0 61f
Cwire_wl14 wl14 0 61f
Cwire_wl15 wl15 0 61f
Cwire_bl0 bl0 0 15f
Cwire_bl1 bl1 0 15f
Cwire_bl2 bl2 0 15f
Cwire_bl3 bl3 0 15f
Cwire_bl4 bl4 0 24f
Cwire_bl5 bl5 0 24f
Cwire_bl6 bl6 0 24f
Cwire_bl7 bl7 0 24f
Cwire_bl8 bl8 0 24f
Cwire_bl9 bl9 0 24f
Cwire_bl10 bl10 0 24f
Cwire_bl11 bl11 0 24f
Cwire_bl12 bl12 0 24f
Cwire_bl13 bl13 0 24f
Cwire_bl14 bl14 0 24f
Cwire_bl15 bl15 0 24f

* controller side, awake from the start: a first CLK edge with RE low, then reads of rows 4 and 3. The
* operating point holds still, so the first edge comes after 4 ns.
VEN en_s 0 {vddd}
VCLK clk_s 0 pulse(0 {vddd} 4n 0.1n 0.1n 9.9n 20n)
VRE re_s 0 pwl(0 0 14n 0 14.1n {vddd})
VRA0 ra0_s 0 pwl(0 0 34n 0 34.1n {vddd})
VRA1 ra1_s 0 pwl(0 0 34n 0 34.1n {vddd})
VRA2 ra2_s 0 pwl(0 {vddd} 34n {vddd} 34.1n 0)
VRA3 ra3_s 0 pwl(0 0)

* kit buffers on VDDD drive the pins; each Q sees the input of a kit gate on VDDD, the size of the
* controller flop's D input, in place of the whole flop
Xbuf_en en_s 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xbuf_clk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xbuf_re re_s 0 0 vddd vddd re sky130_fd_sc_hd__buf_2
Xbuf_ra0 ra0_s 0 0 vddd vddd ra0 sky130_fd_sc_hd__buf_2
Xbuf_ra1 ra1_s 0 0 vddd vddd ra1 sky130_fd_sc_hd__buf_2
Xbuf_ra2 ra2_s 0 0 vddd vddd ra2 sky130_fd_sc_hd__buf_2
Xbuf_ra3 ra3_s 0 0 vddd vddd ra3 sky130_fd_sc_hd__buf_2
Xload_q0 q0 0 0 vddd vddd taken0 sky130_fd_sc_hd__inv_1
Xload_q1 q1 0 0 vddd vddd taken1 sky130_fd_sc_hd__inv_1
Xload_q2 q2 0 0 vddd vddd taken2 sky130_fd_sc_hd__inv_1
Xload_q3 q3 0 0 vddd vddd taken3 sky130_fd_sc_hd__inv_1
Xload_q4 q4 0 0 vddd vddd taken4 sky130_fd_sc_hd__inv_1
Xload_q5 q5 0 0 vddd vddd taken5 sky130_fd_sc_hd__inv_1
Xload_q6 q6 0 0 vddd vddd taken6 sky130_fd_sc_hd__inv_1
Xload_q7 q7 0 0 vddd vddd taken7 sky130_fd_sc_hd__inv_1
Xload_q8 q8 0 0 vddd vddd taken8 sky130_fd_sc_hd__inv_1
Xload_q9 q9 0 0 vddd vddd taken9 sky130_fd_sc_hd__inv_1
Xload_q10 q10 0 0 vddd vddd taken10 sky130_fd_sc_hd__inv_1
Xload_q11 q11 0 0 vddd vddd taken11 sky130_fd_sc_hd__inv_1
Xload_q12 q12 0 0 vddd vddd taken12 sky130_fd_sc_hd__inv_1
Xload_q13 q13 0 0 vddd vddd taken13 sky130_fd_sc_hd__inv_1
Xload_q14 q14 0 0 vddd vddd taken14 sky130_fd_sc_hd__inv_1
Xload_q15 q15 0 0 vddd vddd taken15 sky130_fd_sc_hd__inv_1

* The read sequencer's loop (precharge, replica bitline, DONE, replica latch) has more than one operating
* point with the precharge off, and at ss_1v40_0c the operating point can land on one even with a nodeset. The
* initial condition starts it from the state that every read ends in.
.ic v(xperiph.xread.pch_b)=0 v(xperiph.xread.done)=0 v(xperiph.xread.sae)=0 v(xperiph.xread.xrefcol.rbl)={vdd} v(xperiph.xread.ref)={vdd} v(xperiph.xread.xtiming.robl)={vdd} v(xperiph.xread.xtiming.roref)={vdd}

* KLU takes about 60 % of the default solver's time on this netlist
.option klu

.control
set num_threads=1

* Tile row 3 lives in the constant plot, which every later plot sees.
let row3 = vector(4)

save clk vddd vdda xperiph.vddp xperiph.xread.sae xperiph.xread.pch_b wl3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ xtile.xcell_0_0_n4 xtile.xcell_0_1_n4 xtile.xcell_0_2_n4 xtile.xcell_0_3_n4
+ xtile.xcell_1_0_n4 xtile.xcell_1_1_n4 xtile.xcell_1_2_n4 xtile.xcell_1_3_n4
+ xtile.xcell_2_0_n4 xtile.xcell_2_1_n4 xtile.xcell_2_2_n4 xtile.xcell_2_3_n4
+ xtile.xcell_3_0_n4 xtile.xcell_3_1_n4 xtile.xcell_3_2_n4 xtile.xcell_3_3_n4

* The step is held to 0.1 ns through the whole run, because a longer step misreads columns of the
* extracted tile.
set max_step = 0.1n
tran 0.1n 64n 0 $max_step

* cell outputs in the operating point, with the macro awake
let supply = vdda[0]
let cell = vector(16) * 0 - 1
let cell[0] = xtile.xcell_0_0_n4[0]
let cell[1] = xtile.xcell_0_1_n4[0]
let cell[2] = xtile.xcell_0_2_n4[0]
let cell[3] = xtile.xcell_0_3_n4[0]
let cell[4] = xtile.xcell_1_0_n4[0]
let cell[5] = xtile.xcell_1_1_n4[0]
let cell[6] = xtile.xcell_1_2_n4[0]
let cell[7] = xtile.xcell_1_3_n4[0]
let cell[8] = xtile.xcell_2_0_n4[0]
let cell[9] = xtile.xcell_2_1_n4[0]
let cell[10] = xtile.xcell_2_2_n4[0]
let cell[11] = xtile.xcell_2_3_n4[0]
let cell[12] = xtile.xcell_3_0_n4[0]
let cell[13] = xtile.xcell_3_1_n4[0]
let cell[14] = xtile.xcell_3_2_n4[0]
let cell[15] = xtile.xcell_3_3_n4[0]
let unresolved = 0
let index = 0
while index lt 16
  let unresolved = unresolved + (cell[index] gt 0.1 * supply and cell[index] lt 0.9 * supply)
  let index = index + 1
end
if unresolved gt 0
  echo "tile_read: $&unresolved cell outputs are not at a rail in the operating point"
  quit 1
end
let row3[0] = cell[12] gt supply / 2
let row3[1] = cell[13] gt supply / 2
let row3[2] = cell[14] gt supply / 2
let row3[3] = cell[15] gt supply / 2

* every figure starts invalid, so a failed meas is caught
let failed = 0
let half_vddd = v(vddd)[0] / 2
let tclk = -1
meas tran tclk when v(clk)=$&half_vddd rise=3
let failed = failed + (tclk lt 0)
let half = mean(v(xperiph.vddp)) / 2
let slowest = -1
let tq0 = -1
if row3[0]
  meas tran tq0 when v(q0)=$&half rise=1 td=$&tclk
else
  meas tran tq0 when v(q0)=$&half fall=1 td=$&tclk
end
let failed = failed + (tq0 lt tclk)
let slowest = max(slowest, tq0)
let tq1 = -1
if row3[1]
  meas tran tq1 when v(q1)=$&half rise=1 td=$&tclk
else
  meas tran tq1 when v(q1)=$&half fall=1 td=$&tclk
end
let failed = failed + (tq1 lt tclk)
let slowest = max(slowest, tq1)
let tq2 = -1
if row3[2]
  meas tran tq2 when v(q2)=$&half rise=1 td=$&tclk
else
  meas tran tq2 when v(q2)=$&half fall=1 td=$&tclk
end
let failed = failed + (tq2 lt tclk)
let slowest = max(slowest, tq2)
let tq3 = -1
if row3[3]
  meas tran tq3 when v(q3)=$&half rise=1 td=$&tclk
else
  meas tran tq3 when v(q3)=$&half fall=1 td=$&tclk
end
let failed = failed + (tq3 lt tclk)
let slowest = max(slowest, tq3)

* Restore after the row-4 read, from the precharge's return until every bitline read as 1 there is back
* within 10 mV of VDDP at that read's SAE. The cycle is this restore plus the access of row 3.
let tclk_before = -1
let tsae_before = -1
let tpch_before = -1
let vddp_before = -1
meas tran tclk_before when v(clk)=$&half_vddd rise=2
meas tran tsae_before when v(xperiph.xread.sae)=$&half rise=1 td=$&tclk_before
meas tran tpch_before when v(xperiph.xread.pch_b)=$&half fall=1 td=$&tsae_before
meas tran vddp_before find v(xperiph.vddp) at=$&tsae_before
let failed = failed + (tclk_before lt 0) + (tsae_before lt tclk_before) + (tpch_before lt tsae_before)
let failed = failed + (vddp_before lt 0)
let level = vddp_before - 10m
let restored = -1
let discharged = 0
let column = 0
while column lt 16
  if column lt 4
    let one = 1 - row3[column]
  else
    let one = column - 2 * floor(column / 2)
  end
  if one
    set name = "$&column"
    let tback = -1
    meas tran tback when v(bl$name)=$&level rise=1 td=$&tpch_before
    let failed = failed + (tback lt tpch_before)
    let restored = max(restored, tback)
    let discharged = discharged + 1
  end
  let column = column + 1
end
let failed = failed + (discharged lt 1)

* highest level of the last wordline read, which shows a read cut short
let wordline_peak = -1
meas tran wordline_peak max v(wl3) from=$&tclk to=64n

* linearize opens a new plot, so the figures so far travel as strings
set wordline_peak = "$&wordline_peak"
let restore_ns = (restored - tpch_before) / 1n
let access_ns = (slowest - tclk) / 1n
let read_ns = restore_ns + access_ns
set read_ns = "$&read_ns"
set restore_ns = "$&restore_ns"
set access_ns = "$&access_ns"
set failed = "$&failed"
set half = "$&half"

* Q of every column just before the next rising CLK: row 4, then row 3. The tile columns read the cells
* and their complement, the others the checkerboard of the stand-in ports.
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let step = time[1] - time[0]
let row4_read = floor(43.8n / step + 0.5)
let row3_read = floor(63.8n / step + 0.5)
let read_errors = 0
let checked = 0
let column = 0
while column lt 16
  if column lt 4
    let expected = row3[column]
  else
    let expected = 1 - (column - 2 * floor(column / 2))
  end
  set name = "$&column"
  let read_errors = read_errors + ((v(q$name)[row4_read] gt $half) ne (1 - expected))
  let read_errors = read_errors + ((v(q$name)[row3_read] gt $half) ne expected)
  let checked = checked + 2
  let column = column + 1
end

if checked eq 32
  echo "read_errors = $&read_errors"
else
  echo "tile_read: Q was checked only $&checked times, no read_errors printed"
end
if $failed eq 0
  echo "read_ns = $read_ns"
  echo "restore_ns = $restore_ns"
  echo "access_ns = $access_ns"
else
  echo "tile_read: $failed timing measurements failed, no read_ns printed"
end
echo "wordline_peak_v = $wordline_peak"
rusage all
.endc
.end
