settle: a row of cells waking from VDDA at 0 V

* supplies; the n-wells stay on VDD while the array leg ramps as the header would drive it
Vnw vnw 0 {vdd}
Vramp ramp 0 pwl(0 0 100u 0 110u {vdd})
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

.control
set num_threads=1
tran 10u 40m 0 50u
let supply = v(vdda)[length(v(vdda)) - 1]
let high = 0.9 * supply
let low = 0.1 * supply
let slowest = 0
let unsettled = 0
let ones = 0
let final = v(xcell0.n4)[length(v(xcell0.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell0.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell0.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell0.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_0 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell1.n4)[length(v(xcell1.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell1.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell1.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell1.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_1 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell2.n4)[length(v(xcell2.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell2.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell2.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell2.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_2 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell3.n4)[length(v(xcell3.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell3.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell3.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell3.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_3 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell4.n4)[length(v(xcell4.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell4.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell4.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell4.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_4 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell5.n4)[length(v(xcell5.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell5.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell5.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell5.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_5 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell6.n4)[length(v(xcell6.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell6.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell6.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell6.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_6 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell7.n4)[length(v(xcell7.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell7.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell7.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell7.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_7 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell8.n4)[length(v(xcell8.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell8.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell8.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell8.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_8 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell9.n4)[length(v(xcell9.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell9.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell9.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell9.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_9 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell10.n4)[length(v(xcell10.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell10.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell10.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell10.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_10 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell11.n4)[length(v(xcell11.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell11.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell11.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell11.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_11 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell12.n4)[length(v(xcell12.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell12.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell12.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell12.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_12 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell13.n4)[length(v(xcell13.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell13.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell13.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell13.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_13 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell14.n4)[length(v(xcell14.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell14.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell14.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell14.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_14 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let final = v(xcell15.n4)[length(v(xcell15.n4)) - 1]
if final gt high
  let ones = ones + 1
  let settle = -1
  meas tran settle when v(xcell15.n4)=$&high cross=last
else
  if final lt low
    let settle = 100u
    if maximum(v(xcell15.n4)) gt low
      let settle = -1
      meas tran settle when v(xcell15.n4)=$&low cross=last
    end
  else
    let unsettled = unsettled + 1
    let settle = 40m
  end
end
if settle lt 0
  echo "settle: a crossing was not measured"
  quit 1
end
let settle_ms = 1000 * (settle - 100u)
echo "settle_ms_15 = $&settle_ms"
if settle gt slowest
  let slowest = settle
end
let settle_max_ms = 1000 * (slowest - 100u)
let unsettled_cells = unsettled
let row_ones = ones
echo "settle_max_ms = $&settle_max_ms"
echo "unsettled_cells = $&unsettled_cells"
echo "row_ones = $&row_ones"
.endc
.end
