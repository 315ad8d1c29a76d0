#!/usr/bin/env python3
"""Write bench/read.sp, the read-cycle testbench."""

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("gen_array", HERE.parent / "spice" / "gen_array.py")
gen_array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_array)

ROWS = 16
COLUMNS = 16
PERIOD_NS = 20
FIRST_EDGE_NS = 10
# the first rising edge runs with RE low, to bring the latches out of their power-up state
IDLE_CYCLES = 1
FIRST_READ_NS = FIRST_EDGE_NS + IDLE_CYCLES * PERIOD_NS
EDGE_NS = 0.1
SAMPLE_BEFORE_NS = 0.2
STEP_NS = 0.1

# every row once, then back to back so that the last two reads of column 0 give a 1 and then a 0
SEQUENCE = list(range(ROWS)) + [5, 6, 13, 14]

# window before SAE in which a line's own slope is taken, to separate it from the kick
KICK_SLOPE_NS = 0.2


def data(row, column):
    return gen_array.read_data(row, column)


def edges(levels):
    """PWL points for a pin that takes levels[k] from the falling CLK edge before read k."""
    points = [f"0 {{{'vddd' if levels[0] else '0'}}}"]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        change = FIRST_READ_NS + PERIOD_NS * k - PERIOD_NS / 2
        before = "vddd" if levels[k - 1] else "0"
        after = "vddd" if levels[k] else "0"
        points.append(f"{change}n {{{before}}} {change + EDGE_NS:.2f}n {{{after}}}")
    return " ".join(points)


def deck():
    reads = len(SEQUENCE)
    stop_ns = FIRST_READ_NS + PERIOD_NS * reads
    last_row = SEQUENCE[-1]
    one_column = next(c for c in range(COLUMNS) if data(last_row, c) == 1)
    zero_column = 0
    assert [data(row, 0) for row in SEQUENCE[-3:]] == [0, 1, 0]

    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    bitlines = " ".join(f"bl{column}" for column in range(COLUMNS))
    outputs = " ".join(f"q{column}" for column in range(COLUMNS))
    lines = [
        "read cycle of one row, 20 back-to-back reads at 50 MHz (written by bench/gen_read.py)",
        ".include $ROOT/spice/bk_periph.spice",
        ".include $ROOT/spice/bk_array_bench.spice",
        ".include $ROOT/bench/tb_io.spice",
        "",
        "* supplies",
        "VDD vdd 0 {vdd}",
        "VDDD vddd 0 {vddd}",
        "",
        "* macro: periphery and an array of read ports holding known data",
        f"Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3 {outputs} vdda {wordlines} {bitlines} bk_periph",
        f"Xarray vdda vdd 0 {wordlines} {bitlines} bk_array_data",
        "",
        "* controller side, awake from the start",
        "VEN en_s 0 {vddd}",
    ]
    clock = (f"VCLK clk_s 0 pulse(0 {{vddd}} {FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n "
             f"{PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)")
    lines.append(clock)
    lines.append(f"VRE re_s 0 pwl(0 0 {FIRST_READ_NS - PERIOD_NS / 2}n 0 {FIRST_READ_NS - PERIOD_NS / 2 + EDGE_NS:.2f}n {{vddd}})")
    for bit in range(4):
        levels = [(row >> bit) & 1 for row in SEQUENCE]
        lines.append(f"VRA{bit} ra{bit}_s 0 pwl({edges(levels)})")
    lines.append(f"Xio vddd en_s clk_s re_s ra0_s ra1_s ra2_s ra3_s en clk re ra0 ra1 ra2 ra3 {outputs} tb_io")

    saved = ["clk", "vddd", "xperiph.wle", "xperiph.pch_b", "xperiph.sae", "xperiph.done", "xperiph.ref",
             "xperiph.vddp", "wl" + str(SEQUENCE[-1]), "wl" + str(SEQUENCE[-2]),
             f"bl{zero_column}", f"bl{one_column}", "xperiph.xrefcol.rbl"]
    saved += [f"q{c}" for c in range(COLUMNS)]
    lines += ["", ".save " + " ".join(f"v({node})" for node in saved), ""]

    expected = []
    for k, row in enumerate(SEQUENCE):
        expected.append(" ".join(str(data(row, c)) for c in range(COLUMNS)))

    control = f"""
.control
set num_threads=1
tran {STEP_NS}n {stop_ns}n

* every figure starts invalid, so a failed meas is caught
let failed = 0
let half_vddd = v(vddd)[0] / 2
let tclk = -1
let tclk_previous = -1
meas tran tclk when v(clk)=$&half_vddd rise={reads + IDLE_CYCLES}
meas tran tclk_previous when v(clk)=$&half_vddd rise={reads + IDLE_CYCLES - 1}
let failed = failed + (tclk lt 0) + (tclk_previous lt 0)
let half = v(xperiph.vddp)[0] / 2

let tpch_fall = -1
let tpch_rise = -1
let twl = -1
let tdone = -1
let tsae = -1
let tq = -1
let tq_previous = -1
meas tran tpch_fall when v(xperiph.pch_b)=$&half fall=1 td=$&tclk
meas tran tpch_rise when v(xperiph.pch_b)=$&half rise=1 td=$&tclk
meas tran twl when v(wl{last_row})=$&half rise=1 td=$&tclk
meas tran tdone when v(xperiph.done)=$&half rise=1 td=$&tclk
meas tran tsae when v(xperiph.sae)=$&half rise=1 td=$&tclk
meas tran tq when v(q{zero_column})=$&half fall=1 td=$&tclk
meas tran tq_previous when v(q{zero_column})=$&half rise=1 td=$&tclk_previous
let failed = failed + (tpch_fall lt 0) + (tpch_rise lt tpch_fall) + (twl lt tpch_rise) + (tdone lt twl)
let failed = failed + (tsae lt tdone) + (tq lt tdone) + (tq_previous lt tclk_previous) + (tq_previous gt tclk)

* lines at SAE, and the precharge left undone when PCH_B rises
let bl0_sae = -1
let bl1_sae = -1
let ref_sae = -1
let vddp_sae = -1
meas tran bl0_sae find v(bl{zero_column}) at=$&tsae
meas tran bl1_sae find v(bl{one_column}) at=$&tsae
meas tran ref_sae find v(xperiph.ref) at=$&tsae
meas tran vddp_sae find v(xperiph.vddp) at=$&tsae
let failed = failed + (bl0_sae lt 0) + (bl1_sae lt 0) + (ref_sae lt 0) + (vddp_sae lt 0)

let bl1_pre = -1
let ref_pre = -1
let rbl_pre = -1
let vddp_pre = -1
meas tran bl1_pre find v(bl{one_column}) at=$&tpch_rise
meas tran ref_pre find v(xperiph.ref) at=$&tpch_rise
meas tran rbl_pre find v(xperiph.xrefcol.rbl) at=$&tpch_rise
meas tran vddp_pre find v(xperiph.vddp) at=$&tpch_rise
let failed = failed + (bl1_pre lt 0) + (ref_pre lt 0) + (rbl_pre lt 0) + (vddp_pre lt 0)

* kick of SAE on the bitline read as 0 and on REF: each line's fall while SAE rises from 10% to 90%,
* less the fall that its own slope just before would give
let low_sae = v(xperiph.vddp)[0] / 10
let high_sae = v(xperiph.vddp)[0] * 0.9
let tsae_start = -1
let tsae_end = -1
* SAE buffers DONE, so at fast corners its 10% point comes before DONE's 50% point: search from the wordline
meas tran tsae_start when v(xperiph.sae)=$&low_sae rise=1 td=$&twl
meas tran tsae_end when v(xperiph.sae)=$&high_sae rise=1 td=$&twl
let failed = failed + (tsae_start lt twl) + (tsae_end lt tsae_start)
let tslope = tsae_start - {KICK_SLOPE_NS}n
let bl0_slope_start = -1
let bl0_kick_start = -1
let bl0_kick_end = -1
let ref_slope_start = -1
let ref_kick_start = -1
let ref_kick_end = -1
meas tran bl0_slope_start find v(bl{zero_column}) at=$&tslope
meas tran bl0_kick_start find v(bl{zero_column}) at=$&tsae_start
meas tran bl0_kick_end find v(bl{zero_column}) at=$&tsae_end
meas tran ref_slope_start find v(xperiph.ref) at=$&tslope
meas tran ref_kick_start find v(xperiph.ref) at=$&tsae_start
meas tran ref_kick_end find v(xperiph.ref) at=$&tsae_end
let failed = failed + (bl0_slope_start lt 0) + (bl0_kick_start lt 0) + (bl0_kick_end lt 0)
let failed = failed + (ref_slope_start lt 0) + (ref_kick_start lt 0) + (ref_kick_end lt 0)

let bl1_low = -1
let vddp_low = -1
let tend = {stop_ns}n
meas tran bl1_low min v(bl{one_column}) from=$&tclk to=$&tend
meas tran vddp_low min v(xperiph.vddp) from={FIRST_READ_NS}n to=$&tend
let failed = failed + (bl1_low lt 0) + (vddp_low lt 0)

if failed eq 0
  let read_ns = (tq - tclk) / 1n
  let read_rise_ns = (tq_previous - tclk_previous) / 1n
  let precharge_ns = (tpch_rise - tclk) / 1n
  let wordline_ns = (twl - tpch_rise) / 1n
  let done_ns = (tdone - twl) / 1n
  let sense_ns = (tq - tdone) / 1n
  let bl0_margin_mv = (bl0_sae - ref_sae) / 1m
  let bl1_margin_mv = (ref_sae - bl1_sae) / 1m
  let margin_ratio = bl0_margin_mv / bl1_margin_mv
  let bl1_swing_mv = (vddp_sae - bl1_low) / 1m
  let kick_share = (tsae_end - tsae_start) / {KICK_SLOPE_NS}n
  let bl0_kick_mv = (bl0_kick_start - bl0_kick_end - kick_share * (bl0_slope_start - bl0_kick_start)) / 1m
  let ref_kick_mv = (ref_kick_start - ref_kick_end - kick_share * (ref_slope_start - ref_kick_start)) / 1m
  let precharge_short_mv = (vddp_pre - min(bl1_pre, min(ref_pre, rbl_pre))) / 1m
  echo "read_ns = $&read_ns"
  echo "read_rise_ns = $&read_rise_ns"
  echo "precharge_ns = $&precharge_ns"
  echo "wordline_ns = $&wordline_ns"
  echo "done_ns = $&done_ns"
  echo "sense_ns = $&sense_ns"
  echo "bl0_sae_v = $&bl0_sae"
  echo "bl1_sae_v = $&bl1_sae"
  echo "ref_sae_v = $&ref_sae"
  echo "bl0_margin_mv = $&bl0_margin_mv"
  echo "bl1_margin_mv = $&bl1_margin_mv"
  echo "margin_ratio = $&margin_ratio"
  echo "bl1_swing_mv = $&bl1_swing_mv"
  echo "bl1_low_v = $&bl1_low"
  echo "bl0_kick_mv = $&bl0_kick_mv"
  echo "ref_kick_mv = $&ref_kick_mv"
  echo "precharge_short_mv = $&precharge_short_mv"
  echo "vddp_low_v = $&vddp_low"
else
  echo "read bench: $&failed measurements failed, no timing printed"
end

* Q of every column just before the next rising CLK
* linearize opens a new plot, so the threshold travels as a string
let half_q = vddp_low / 2
set half_q = "$&half_q"
linearize {' '.join(f'v(q{c})' for c in range(COLUMNS))}
let step = time[1] - time[0]
let read_errors = 0
let checked = 0
"""
    for k in range(reads):
        sample = FIRST_READ_NS + PERIOD_NS * (k + 1) - SAMPLE_BEFORE_NS
        bits = expected[k].split()
        control += f"let index = floor({sample}n / step + 0.5)\n"
        for column in range(COLUMNS):
            control += f"let read_errors = read_errors + ((v(q{column})[index] gt $half_q) ne {bits[column]})\n"
            control += "let checked = checked + 1\n"
    control += f"""
if checked eq {reads * COLUMNS}
  echo "read_errors = $&read_errors"
else
  echo "read bench: Q checked only $&checked times, no read_errors printed"
end
.endc
"""
    lines.append(control)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "read.sp").write_text(deck())


if __name__ == "__main__":
    main()
