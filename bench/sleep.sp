bobkey power-down current on VDD after a long sleep

.include $ROOT/spice/bk_macro.spice
.include $ROOT/spice/bk_periph.spice
.include $ROOT/spice/bk_array.spice
.include $ROOT/bench/tb_io.spice

* supplies; VNW is the macro supply through a zero-volt sense source
Vvdd vdd 0 {vdd}
Vvnw vdd vnw 0
Vvddd vddd 0 {vddd}

* controller side held in sleep: EN, CLK, RE and RA low
Vin_low in_low 0 0
Xio vddd in_low in_low in_low in_low in_low in_low in_low en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tb_io

* the whole macro, every cell's junctions present
Xmacro vdd vnw 0 en clk re ra0 ra1 ra2 ra3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bk_macro

.control
set num_threads=1
save i(Vvdd) i(Vvnw) v(xmacro.vdda) v(xmacro.xperiph.vddp) v(en)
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
let vdda_rest = v(xmacro.vdda)[length(v(xmacro.vdda)) - 1] * 1e3
let vddp_rest = v(xmacro.xperiph.vddp)[length(v(xmacro.xperiph.vddp)) - 1] * 1e3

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
.endc

.end
