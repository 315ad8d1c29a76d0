settle: a row of cells waking from VDDA at 0 V

* supplies; the n-wells stay on VDD while the array leg ramps as the header would drive it
.param ramp_time=10u
.csparam supply_nominal={vdd}
Vnw vnw 0 {vdd}
Vramp ramp 0 pwl(0 0 100u 0 {100u + ramp_time} {vdd})
Rheader ramp vdda 2k
Cdecap vdda 0 2p
Vddd vddd 0 {vddd}

* wordline held low by a kit buffer on the controller supply
Vwl_in wl_in 0 0
Xwl_drv wl_in 0 0 vddd vddd wl sky130_fd_sc_hd__buf_1
Cwl wl 0 21f

* one precharged bitline a column, with its wire
Vbl bl_rail 0 {vdd}
Rbl0 bl_rail bl0 20k
Cbl0 bl0 0 25f
Rbl1 bl_rail bl1 20k
Cbl1 bl1 0 25f
Rbl2 bl_rail bl2 20k
Cbl2 bl2 0 25f
Rbl3 bl_rail bl3 20k
Cbl3 bl3 0 25f
Rbl4 bl_rail bl4 20k
Cbl4 bl4 0 25f
Rbl5 bl_rail bl5 20k
Cbl5 bl5 0 25f
Rbl6 bl_rail bl6 20k
Cbl6 bl6 0 25f
Rbl7 bl_rail bl7 20k
Cbl7 bl7 0 25f
Rbl8 bl_rail bl8 20k
Cbl8 bl8 0 25f
Rbl9 bl_rail bl9 20k
Cbl9 bl9 0 25f
Rbl10 bl_rail bl10 20k
Cbl10 bl10 0 25f
Rbl11 bl_rail bl11 20k
Cbl11 bl11 0 25f
Rbl12 bl_rail bl12 20k
Cbl12 bl12 0 25f
Rbl13 bl_rail bl13 20k
Cbl13 bl13 0 25f
Rbl14 bl_rail bl14 20k
Cbl14 bl14 0 25f
Rbl15 bl_rail bl15 20k
Cbl15 bl15 0 25f

* cells
Xcell0 vdda vnw 0 wl bl0 bk_cell
Xcell1 vdda vnw 0 wl bl1 bk_cell
Xcell2 vdda vnw 0 wl bl2 bk_cell
Xcell3 vdda vnw 0 wl bl3 bk_cell
Xcell4 vdda vnw 0 wl bl4 bk_cell
Xcell5 vdda vnw 0 wl bl5 bk_cell
Xcell6 vdda vnw 0 wl bl6 bk_cell
Xcell7 vdda vnw 0 wl bl7 bk_cell
Xcell8 vdda vnw 0 wl bl8 bk_cell
Xcell9 vdda vnw 0 wl bl9 bk_cell
Xcell10 vdda vnw 0 wl bl10 bk_cell
Xcell11 vdda vnw 0 wl bl11 bk_cell
Xcell12 vdda vnw 0 wl bl12 bk_cell
Xcell13 vdda vnw 0 wl bl13 bk_cell
Xcell14 vdda vnw 0 wl bl14 bk_cell
Xcell15 vdda vnw 0 wl bl15 bk_cell

* Read-port replica on a raised wordline and a precharged bitline. REF falls at half the rate of a
* bitline read as 1, so a cell reads correctly once its port passes more or less than half of the
* full-on current. The gate voltage where that happens is the port threshold.
Vport_gate port_gate 0 0
Vport_wl port_wl 0 {vdd}
Vport_bl port_bl 0 {vdd}
Xport_probe port_gate port_wl port_bl 0 bk_port

.control
set num_threads=1

* port threshold from a DC sweep of the replica's gate
dc Vport_gate 0 $&supply_nominal 2m
let port_current = -i(Vport_bl)
let full = port_current[length(port_current) - 1]
if full le 0
  echo "settle: the port replica carries no current"
  quit 1
end
let half_current = full / 2
let threshold = -1
meas dc threshold when port_current=$&half_current
if threshold lt 0
  echo "settle: the port threshold was not measured"
  quit 1
end
set threshold = "$&threshold"
echo "port_threshold_v = $threshold"

tran 10u 40m 0 50u
let supply = v(vdda)[length(v(vdda)) - 1]
let high = 0.9 * supply
let low = 0.1 * supply
set supply = "$&supply"
set high = "$&high"
set low = "$&low"
let start = 100u
set start = "$&start"


* Settled is within 10% of a rail. Read is on the correct side of the port threshold for good,
* where the side is taken from the settled rail.
let slowest = 0
let slowest_read = 0
let unsettled = 0
let ones = 0
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wave = v(xcell{$cell}.n4)
  let final = wave[length(wave) - 1]
  let settle = -1
  let read = -1
  if final gt $high
    let ones = ones + 1
    meas tran settle when v(xcell{$cell}.n4)=$high cross=last
    meas tran read when v(xcell{$cell}.n4)=$threshold cross=last
  else
    if final lt $low
      let settle = $start
      let read = $start
      if maximum(wave) gt $low
        let settle = -1
        meas tran settle when v(xcell{$cell}.n4)=$low cross=last
      end
      if maximum(wave) gt $threshold
        let read = -1
        meas tran read when v(xcell{$cell}.n4)=$threshold cross=last
      end
    else
      let unsettled = unsettled + 1
      let settle = 40m
      let read = 40m
    end
  end
  if settle lt 0 or read lt 0
    echo "settle: a crossing was not measured"
    quit 1
  end
  let settle_ms = 1000 * (settle - $start)
  let read_ms = 1000 * (read - $start)
  echo "settle_ms_$cell = $&settle_ms"
  echo "read_ms_$cell = $&read_ms"
  if settle gt slowest
    let slowest = settle
  end
  if read gt slowest_read
    let slowest_read = read
  end
end

let settle_max_ms = 1000 * (slowest - $start)
let read_max_ms = 1000 * (slowest_read - $start)
let unsettled_cells = unsettled
let row_ones = ones
echo "settle_max_ms = $&settle_max_ms"
echo "read_max_ms = $&read_max_ms"
echo "unsettled_cells = $&unsettled_cells"
echo "row_ones = $&row_ones"
.endc
.end
