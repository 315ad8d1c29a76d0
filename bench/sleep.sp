bobkey power-down current on VDD after a long sleep
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array_bench.spice
.include $ROOT/bench/tb_io.spice

* supplies; VNW is the macro supply through a zero-volt sense source
Vvdd vdd 0 {vdd}
Vvnw vdd vnw 0
Vvddd vddd 0 {vddd}

* controller side held in sleep: EN, CLK, RE and RA low
Vin_low in_low 0 0
Xio vddd in_low in_low in_low in_low in_low in_low in_low en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

* macro: periphery, row 15 as cells, and load stand-ins with each column's 15 read ports folded as in the
* wake bench
* A full array of 256 cells takes about 5 GB in ngspice, because every kit device instance carries its own
* copy of the binned models. The stand-ins carry the left-out cells' junction areas, which set the n-well
* leakage in sleep.
Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_periph
Xarray vdda vnw 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 bk_array_wake

.option klu

.control
set num_threads=1
save i(Vvdd) i(Vvnw) v(vdda) v(xperiph.vddp) v(en)
tran 20u 20m

* current over two late windows
let early = 1
let late = 1
let nwell = 1
meas tran early avg i(Vvdd) from=10m to=15m
meas tran late avg i(Vvdd) from=15m to=20m
meas tran nwell avg i(Vvnw) from=15m to=20m
let ioff = -late * 1e9
let ioff_early = -early * 1e9
let inwell = nwell * 1e9
let vdda_rest = v(vdda)[length(v(vdda)) - 1] * 1e3
let vddp_rest = v(xperiph.vddp)[length(v(xperiph.vddp)) - 1] * 1e3

* A window that failed reads zero or keeps its 1 A, and a current still moving by more than 2% between the windows
* means the run did not start from sleep, so the figure is left out.
if (late < 0) & (early < 0) & (nwell < 1e-3)
  if abs(ioff - ioff_early) <= 0.02 * ioff
    echo "ioff_na = $&ioff"
    echo "inwell_na = $&inwell"
    echo "vdda_sleep_mv = $&vdda_rest"
    echo "vddp_sleep_mv = $&vddp_rest"
  else
    echo "sleep current still moving: $&ioff_early nA then $&ioff nA"
  end
else
  echo "sleep current window failed"
end
rusage all
.endc

.end
