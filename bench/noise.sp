noise: chain noise referred to the first node, balanced chain

Vdda vdda 0 {vdd}
Vnw vnw 0 {vdd}
Vddd vddd 0 {vddd}
Vwl_in wl_in 0 0
Xwl_drv wl_in 0 0 vddd vddd wl sky130_fd_sc_hd__buf_1
Vbl bl_rail 0 {vdd}
Rbl bl_rail bl 20k
Cbl bl 0 25f
Xcell vdda vnw 0 wl bl bk_cell

* noise input: a probe current into the first node, zero at the operating point
Iprobe 0 xcell.n0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii

* Offset sigma of the chain at tt_1v80_27c, from the chain bench. Benches share no results, so
* the figure is typed in here and must follow the chain bench when the sizes change.
set sigma = 16.1m

* The first stage integrates above a few tens of hertz, so its output noise is compared with the
* DC gain times the offset, which is what the second stage decides on.
* Each integrated noise plot is written whole for bench/noise_shares.py, because ngspice can't
* name the per-device vectors in an expression.
op
ac lin 1 0.1 0.1
let gain = mag(v(xcell.n1)) / mag(v(xcell.n0))
set gain = "$&gain"

noise v(xcell.n1) Iprobe dec 20 1 25meg 1000
write noise_1hz
let noise_1hz_uv = 1e6 * onoise_total / $gain
let ratio_1hz = 1e-6 * noise_1hz_uv / $sigma
echo "noise_1hz_uv = $&noise_1hz_uv"
echo "ratio_1hz = $&ratio_1hz"

noise v(xcell.n1) Iprobe dec 20 1k 25meg 1000
write noise_1khz
let noise_1khz_uv = 1e6 * onoise_total / $gain
let ratio_1khz = 1e-6 * noise_1khz_uv / $sigma
echo "noise_1khz_uv = $&noise_1khz_uv"
echo "ratio_1khz = $&ratio_1khz"
echo "stage_gain = $gain"
rusage
.endc
.end
