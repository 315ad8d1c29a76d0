bobkey power-down current on VDD after a long sleep

.include $ROOT/spice/bk_array.spice

* supplies
Vvdd vdd 0 {vdd}
Vvnw vdd vnw 0
Vvddd vddd 0 {vddd}

* enable held low by the controller
Ven_source en_drive 0 0
Xen_buffer en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* header
Xheader vdd en vdda vddp 0 bk_header

* array with every cell junction, wordlines and bitlines at rest
Xarray vdda vnw 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bk_array

* periphery on VDDP
* The periphery goes here. Until then a wide lvt device at Vgs = 0 stands in for its leakage. It leaks
* more than the periphery leg at every corner, so VDDP sits near ground and the leg is judged at its
* full drain voltage, which is the most it can draw.
Xperiphery_leak vddp 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save i(Vvdd) i(Vvnw) v(vdda) v(vddp) v(en)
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
let vddp_rest = v(vddp)[length(v(vddp)) - 1] * 1e3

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
