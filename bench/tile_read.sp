tile_read: a read of the extracted tile's row 3 right after a read of its complement
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_header.spice
.include $ROOT/spice/bk_timing.spice
.include $ROOT/spice/bk_rowdec.spice
.include $ROOT/spice/bk_refcol.spice
.include $ROOT/spice/bk_precharge.spice
.include $ROOT/spice/bk_sense.spice
.include $ROOT/spice/bk_port.spice
.include $ROOT/bench/tb_io.spice

* The tile holds rows 0 to 3 of columns 0 to 3. Read ports stand in for every other cell of the tile's
* columns, holding a checkerboard, except that row 4 holds the complement of tile row 3. Reading row 4 and
* then row 3 moves every tile column's Q. The other columns carry ports only on rows 0 to 4, and the drains
* of their other 11 ports as part of the line's wire load.
* The tile columns keep their ports on rows 5 to 15, which are never read. ngspice draws mismatch in
* netlist order, so leaving them out would give every later port new draws and the samples new data.

* ports of another column on rows 0 to 4, and the part of a tile column outside the tile
.subckt ports5 WL0 WL1 WL2 WL3 WL4 BL VSS G0 G1 G2 G3 G4
Xport0 G0 WL0 BL VSS bk_port
Xport1 G1 WL1 BL VSS bk_port
Xport2 G2 WL2 BL VSS bk_port
Xport3 G3 WL3 BL VSS bk_port
Xport4 G4 WL4 BL VSS bk_port
.ends ports5

.subckt ports12 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL VSS G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15
Xport4 G4 WL4 BL VSS bk_port
Xport5 G5 WL5 BL VSS bk_port
Xport6 G6 WL6 BL VSS bk_port
Xport7 G7 WL7 BL VSS bk_port
Xport8 G8 WL8 BL VSS bk_port
Xport9 G9 WL9 BL VSS bk_port
Xport10 G10 WL10 BL VSS bk_port
Xport11 G11 WL11 BL VSS bk_port
Xport12 G12 WL12 BL VSS bk_port
Xport13 G13 WL13 BL VSS bk_port
Xport14 G14 WL14 BL VSS bk_port
Xport15 G15 WL15 BL VSS bk_port
.ends ports12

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
Xports0 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 0
+ complement0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda ports12
Xports1 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl1 0
+ complement1 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 ports12
Xports2 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl2 0
+ complement2 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda ports12
Xports3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl3 0
+ complement3 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 ports12
Xports4 wl0 wl1 wl2 wl3 wl4 bl4 0
+ 0 vdda 0 vdda 0 ports5
Xports5 wl0 wl1 wl2 wl3 wl4 bl5 0
+ vdda 0 vdda 0 vdda ports5
Xports6 wl0 wl1 wl2 wl3 wl4 bl6 0
+ 0 vdda 0 vdda 0 ports5
Xports7 wl0 wl1 wl2 wl3 wl4 bl7 0
+ vdda 0 vdda 0 vdda ports5
Xports8 wl0 wl1 wl2 wl3 wl4 bl8 0
+ 0 vdda 0 vdda 0 ports5
Xports9 wl0 wl1 wl2 wl3 wl4 bl9 0
+ vdda 0 vdda 0 vdda ports5
Xports10 wl0 wl1 wl2 wl3 wl4 bl10 0
+ 0 vdda 0 vdda 0 ports5
Xports11 wl0 wl1 wl2 wl3 wl4 bl11 0
+ vdda 0 vdda 0 vdda ports5
Xports12 wl0 wl1 wl2 wl3 wl4 bl12 0
+ 0 vdda 0 vdda 0 ports5
Xports13 wl0 wl1 wl2 wl3 wl4 bl13 0
+ vdda 0 vdda 0 vdda ports5
Xports14 wl0 wl1 wl2 wl3 wl4 bl14 0
+ 0 vdda 0 vdda 0 ports5
Xports15 wl0 wl1 wl2 wl3 wl4 bl15 0
+ vdda 0 vdda 0 vdda ports5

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
Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

* KLU takes about 60 % of the default solver's time on this netlist
* The read sequencer's loop (precharge, replica bitline, DONE, replica latch) has more than one operating
* point with the precharge off, and the operating point found one at ss_1v40_0c, even with a nodeset. The
* initial condition starts it from the state that every read ends in.
.ic v(xperiph.xread.pch_b)=0 v(xperiph.xread.done)=0 v(xperiph.xread.sae)=0 v(xperiph.xread.xrefcol.rbl)={vdd} v(xperiph.xread.ref)={vdd} v(xperiph.xread.xtiming.robl)={vdd} v(xperiph.xread.xtiming.roref)={vdd}

.option klu

.control
set num_threads=1

* Tile row 3 lives in the constant plot, which every later plot sees.
let row3 = vector(4)

save clk vddd vdda xperiph.vddp wl3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xtile.xcell_0_0_n4 xtile.xcell_0_1_n4 xtile.xcell_0_2_n4 xtile.xcell_0_3_n4
+ xtile.xcell_1_0_n4 xtile.xcell_1_1_n4 xtile.xcell_1_2_n4 xtile.xcell_1_3_n4
+ xtile.xcell_2_0_n4 xtile.xcell_2_1_n4 xtile.xcell_2_2_n4 xtile.xcell_2_3_n4
+ xtile.xcell_3_0_n4 xtile.xcell_3_1_n4 xtile.xcell_3_2_n4 xtile.xcell_3_3_n4

* The step is held to 0.1 ns through the whole run. At 0.2 ns one tt_1v80_27c sample misread a column
* that reads right at 0.1 ns, and with the simulator's own error control alone most columns misread.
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

* highest level of the last wordline read, which shows a read cut short
let wordline_peak = -1
meas tran wordline_peak max v(wl3) from=$&tclk to=64n

* linearize opens a new plot, so the figures so far travel as strings
set wordline_peak = "$&wordline_peak"
let read_ns = (slowest - tclk) / 1n
set read_ns = "$&read_ns"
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
else
  echo "tile_read: $failed timing measurements failed, no read_ns printed"
end
echo "wordline_peak_v = $wordline_peak"
rusage
.endc
.end
