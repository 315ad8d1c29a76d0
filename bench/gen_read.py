#!/usr/bin/env python3
"""Write bench/read.sp, the read-cycle testbench."""

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("gen_array", HERE.parent / "spice" / "gen_array.py")
gen_array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_array)

COLUMNS = 16
PERIOD_NS = 20
FIRST_EDGE_NS = 10
EDGE_NS = 0.1

# The first rising edge runs with RE low, to bring the latches out of their power-up state. Five reads
# follow back to back, then CLK stays low with RE high for the idle gap, then one more read.
BACK_TO_BACK = [3, 8, 12, 5, 14]
IDLE_ROW = 9
IDLE_GAP_NS = 5000

# Breakpoints hold the time step to STEP_NS through the first ACTIVE_NS of the reads whose Q is timed and
# to twice that in the others, set off by half a step from every edge. The rest of each cycle and the idle
# gap run at the simulator's own step.
STEP_NS = 0.1
ACTIVE_NS = 10
MAX_STEP_NS = 50
SAMPLE_BEFORE_NS = 0.2
SETTLE_MV = 10

PERIPH = "xperiph"
READ = f"{PERIPH}.xread"


def data(row, column):
    return gen_array.read_data(row, column)


def word(row):
    return [data(row, column) for column in range(COLUMNS)]


def clock_edges():
    """Rising CLK times (ns): the RE-low edge, the back-to-back reads, and the read after the gap."""
    edges = [FIRST_EDGE_NS + PERIOD_NS * k for k in range(1 + len(BACK_TO_BACK))]
    edges.append(edges[-1] + IDLE_GAP_NS)
    return edges


def clock_pwl(edges):
    points = ["0 0"]
    for edge in edges:
        high = edge + PERIOD_NS / 2
        points.append(f"{edge:g}n 0 {edge + EDGE_NS:g}n {{vddd}} {high:g}n {{vddd}} {high + EDGE_NS:g}n 0")
    return " ".join(points)


def address_pwl(levels, edges):
    """A pin that takes levels[k] from the falling CLK edge before read k, and holds it through the read."""
    points = [f"0 {{{'vddd' if levels[0] else '0'}}}"]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        change = edges[k] - PERIOD_NS / 2
        before = "vddd" if levels[k - 1] else "0"
        after = "vddd" if levels[k] else "0"
        points.append(f"{change:g}n {{{before}}} {change + EDGE_NS:g}n {{{after}}}")
    return " ".join(points)


def step_pwl(edges, measured):
    """Breakpoints through the first ACTIVE_NS of every read, finer in the measured ones."""
    times = set()
    for edge in edges:
        fine = STEP_NS if edge in measured else 2 * STEP_NS
        start = edge - 0.5 + STEP_NS / 2
        times.update(start + index * fine for index in range(int(round(ACTIVE_NS / fine)) + 1))
    points = [f"{time:.3f}n {index % 2}m" for index, time in enumerate(sorted(times))]
    return " ".join(points)


def toggled(previous, current):
    return [column for column in range(COLUMNS) if previous[column] != current[column]]


def q_settle(name, read_index, previous, current):
    """Control lines that set `name` to the latest Q crossing of the columns that change in this read."""
    lines = [f"let {name} = 0"]
    for column in toggled(previous, current):
        direction = "rise" if current[column] else "fall"
        lines += [f"let tcross = -1",
                  f"meas tran tcross when v(q{column})=$&half {direction}=1 td=$&tclk{read_index}",
                  f"let failed = failed + (tcross lt tclk{read_index})",
                  f"let {name} = max({name}, tcross - tclk{read_index})"]
    return lines


def restore(name, read_index, column):
    """Control lines that set `name` to the time from the precharge's return in read read_index until the
    bitline of `column`, read as 1 there, is back within SETTLE_MV of VDDP at that read's SAE."""
    return [f"let tsae_{name} = -1", f"let tpch_{name} = -1", f"let vddp_{name} = -1", f"let tback_{name} = -1",
            f"meas tran tsae_{name} when v({READ}.sae)=$&half rise=1 td=$&tclk{read_index}",
            f"meas tran tpch_{name} when v({READ}.pch_b)=$&half fall=1 td=$&tsae_{name}",
            f"meas tran vddp_{name} find v({PERIPH}.vddp) at=$&tsae_{name}",
            f"let level_{name} = vddp_{name} - {SETTLE_MV}m",
            f"meas tran tback_{name} when v(bl{column})=$&level_{name} rise=1 td=$&tpch_{name}",
            f"let failed = failed + (tsae_{name} lt tclk{read_index}) + (tpch_{name} lt tsae_{name}) + (vddp_{name} lt 0)",
            f"let failed = failed + (tback_{name} lt tpch_{name})",
            f"let {name} = tback_{name} - tpch_{name}"]


def head(title, comment, array):
    """Title, includes, supplies, and the periphery and the array of read ports on their pins."""
    wordlines = " ".join(f"wl{row}" for row in range(16))
    bitlines = " ".join(f"bl{column}" for column in range(COLUMNS))
    outputs = " ".join(f"q{column}" for column in range(COLUMNS))
    return [title, ".include $ROOT/spice/bk_periph.spice", ".include $ROOT/spice/bk_port.spice", "",
            "* supplies", "VDD vdd 0 {vdd}", "VDDD vddd 0 {vddd}", "", f"* {comment}",
            f"Xperiph vdd 0 en clk re ra0 ra1 ra2 ra3 {outputs} vdda {wordlines} {bitlines} bk_periph",
            f"Xarray vdda vdd 0 {wordlines} {bitlines} {array}", ""]


def controller_side(edges, reads):
    """EN, CLK, RE and RA through kit buffers on VDDD for the reads at the given rising edges, a kit gate's
    input on every Q, and the sequencer's starting state."""
    lines = ["VEN en_s 0 {vddd}",
             f"VCLK clk_s 0 pwl({clock_pwl(edges)})",
             f"VRE re_s 0 pwl(0 0 {edges[1] - PERIOD_NS / 2:g}n 0 {edges[1] - PERIOD_NS / 2 + EDGE_NS:g}n {{vddd}})"]
    for bit in range(4):
        levels = [(row >> bit) & 1 for row in [reads[0]] + reads]
        lines.append(f"VRA{bit} ra{bit}_s 0 pwl({address_pwl(levels, edges)})")
    lines += ["", "* The stimulus nodes carry a resistor each. With only a gate on it, a source's branch current sits",
              "* near abstol, and ngspice can stop with its time step too small on that branch.",
              "Ren en_s 0 100k", "Rclk clk_s 0 100k", "Rre re_s 0 100k"]
    lines += [f"Rra{bit} ra{bit}_s 0 100k" for bit in range(4)]
    lines += ["", "* kit buffers on VDDD drive the pins; each Q sees the input of a kit gate on VDDD, the size of the",
              "* controller flop's D input, in place of the whole flop"]
    lines += ["Xbuf_en en_s 0 0 vddd vddd en sky130_fd_sc_hd__buf_2",
              "Xbuf_clk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2",
              "Xbuf_re re_s 0 0 vddd vddd re sky130_fd_sc_hd__buf_2"]
    lines += [f"Xbuf_ra{bit} ra{bit}_s 0 0 vddd vddd ra{bit} sky130_fd_sc_hd__buf_2" for bit in range(4)]
    lines += [f"Xload_q{column} q{column} 0 0 vddd vddd taken{column} sky130_fd_sc_hd__inv_1" for column in range(COLUMNS)]
    lines += [""] + ["* The read sequencer's loop (precharge, replica bitline, DONE, replica latch) has more than one operating", '* point with the precharge off, and at ss_1v40_0c the operating point can land on one even with a nodeset. The', '* initial condition starts it from the state that every read ends in.'] + [".ic v(xperiph.xread.pch_b)=0 v(xperiph.xread.done)=0 v(xperiph.xread.sae)=0 v(xperiph.xread.xrefcol.rbl)={vdd} v(xperiph.xread.ref)={vdd} v(xperiph.xread.xtiming.robl)={vdd} v(xperiph.xread.xtiming.roref)={vdd}"]
    return lines


def deck():
    edges = clock_edges()
    reads = BACK_TO_BACK + [IDLE_ROW]
    words = [word(row) for row in reads]
    last = len(BACK_TO_BACK)
    assert toggled(words[last - 2], words[last - 1]) and toggled(words[last - 1], words[last])
    zero_column = words[last - 1].index(0)
    one_column = words[last - 1].index(1)
    stop_ns = edges[-1] + PERIOD_NS

    lines = head("read cycle of one row, five back-to-back reads at 50 MHz and one after an idle gap "
                 "(written by bench/gen_read.py)",
                 "macro: periphery and an array of read ports holding known data", "bk_array_read")
    lines.append("* controller side, awake from the start")
    lines += controller_side(edges, reads)
    folded = gen_array.folded_ports("bk_array_read", "", set(reads),
                                    lambda row, column: "VDDA" if data(row, column) else "VSS").splitlines()
    lines += ["", "* array: read ports of the rows read, the others folded"] + folded[1:]
    lines += ["", "* step limit in the read windows", f"VSTEP step 0 pwl({step_pwl(edges, edges[last:last + 2])})", "RSTEP step 0 1k",
              "", ".option klu"]

    saved = ["clk", "vddd", f"{PERIPH}.vddp", f"{READ}.pch_b", f"{READ}.sae", f"{READ}.done", f"{READ}.ref",
             f"{READ}.xrefcol.rbl", f"wl{reads[last - 1]}", f"wl{reads[last]}"]
    saved += [f"bl{column}" for column in range(COLUMNS)]
    saved += [f"q{column}" for column in range(COLUMNS)]
    lines += ["", ".save " + " ".join(f"v({node})" for node in saved), ""]

    control = [".control", "set num_threads=1", f"tran 1n {stop_ns:g}n 0 {MAX_STEP_NS}n", "",
               "* every figure starts invalid, so a failed meas is caught",
               "let failed = 0",
               "let half_vddd = v(vddd)[0] / 2"]
    for k in range(1, len(edges)):
        control += [f"let tclk{k} = -1",
                    f"meas tran tclk{k} when v(clk)=$&half_vddd rise={k + 1}",
                    f"let failed = failed + (tclk{k} lt 0)"]
    control += [f"let vddp_start = -1",
                f"meas tran vddp_start find v({PERIPH}.vddp) at=$&tclk1",
                "let failed = failed + (vddp_start lt 0)",
                "let half = vddp_start / 2",
                "* the wordline stops short of the rail, so its rise is timed at a quarter of VDDP",
                "let quarter = vddp_start / 4",
                "",
                "* Q of the columns that change, last back-to-back read and the read after the gap"]
    control += q_settle("read_s", last, words[last - 2], words[last - 1])
    control += q_settle("idle_s", last + 1, words[last - 1], words[last])

    control += ["", "* phases of the last back-to-back read",
                "let tpch_rise = -1", "let twl = -1", "let tdone = -1", "let tsae = -1", "let tpch_fall = -1",
                f"meas tran tpch_rise when v({READ}.pch_b)=$&half rise=1 td=$&tclk{last}",
                f"meas tran twl when v(wl{reads[last - 1]})=$&quarter rise=1 td=$&tclk{last}",
                f"meas tran tdone when v({READ}.done)=$&half rise=1 td=$&tclk{last}",
                f"meas tran tsae when v({READ}.sae)=$&half rise=1 td=$&tclk{last}",
                f"meas tran tpch_fall when v({READ}.pch_b)=$&half fall=1 td=$&tpch_rise",
                "let failed = failed + (tpch_rise lt tclk{0}) + (twl lt tpch_rise) + (tdone lt twl)".format(last),
                "let failed = failed + (tsae lt tdone) + (tpch_fall lt tsae)",
                "",
                "* lines at SAE",
                "let bl0_sae = -1", "let bl1_sae = -1", "let ref_sae = -1", "let vddp_sae = -1",
                f"meas tran bl0_sae find v(bl{zero_column}) at=$&tsae",
                f"meas tran bl1_sae find v(bl{one_column}) at=$&tsae",
                f"meas tran ref_sae find v({READ}.ref) at=$&tsae",
                f"meas tran vddp_sae find v({PERIPH}.vddp) at=$&tsae",
                "let failed = failed + (bl0_sae lt 0) + (bl1_sae lt 0) + (ref_sae lt 0) + (vddp_sae lt 0)",
                "",
                "* precharge back on a bitline read as 1, in the read before each measured one"]
    control += restore("restore_s", last - 1, words[last - 2].index(1))
    control += restore("restore_idle_s", last, one_column)
    control += ["",
                "* lines at the end of the idle gap, and the deepest bitline of every read",
                f"let tgap_end = tclk{last + 1} - 1n",
                "let vddp_gap = -1", "let ref_gap = -1", "let rbl_gap = -1",
                f"meas tran vddp_gap find v({PERIPH}.vddp) at=$&tgap_end",
                f"meas tran ref_gap find v({READ}.ref) at=$&tgap_end",
                f"meas tran rbl_gap find v({READ}.xrefcol.rbl) at=$&tgap_end",
                "let failed = failed + (vddp_gap lt 0) + (ref_gap lt 0) + (rbl_gap lt 0)",
                "let gap_droop = max(vddp_gap - ref_gap, vddp_gap - rbl_gap)",
                f"let window = time ge tclk1"]
    control.append("let bl_drop = 0")
    for column in range(COLUMNS):
        control += [f"let bl_gap = -1",
                    f"meas tran bl_gap find v(bl{column}) at=$&tgap_end",
                    "let failed = failed + (bl_gap lt 0)",
                    "let gap_droop = max(gap_droop, vddp_gap - bl_gap)",
                    f"let bl_drop = max(bl_drop, vecmax((v({PERIPH}.vddp) - v(bl{column})) * window))"]

    control += ["",
                "if failed eq 0",
                "  let read_ns = (restore_s + read_s) / 1n",
                "  let read_idle_ns = (restore_idle_s + idle_s) / 1n",
                "  let restore_ns = restore_s / 1n",
                "  let access_ns = read_s / 1n",
                "  let restore_idle_ns = restore_idle_s / 1n",
                "  let access_idle_ns = idle_s / 1n",
                f"  let precharge_ns = (tpch_rise - tclk{last}) / 1n",
                "  let wordline_ns = (twl - tpch_rise) / 1n",
                "  let done_ns = (tdone - twl) / 1n",
                f"  let sense_ns = (tclk{last} + read_s - tdone) / 1n",
                "  let bl0_margin_mv = (bl0_sae - ref_sae) / 1m",
                "  let bl1_margin_mv = (ref_sae - bl1_sae) / 1m",
                "  let margin_ratio = bl0_margin_mv / bl1_margin_mv",
                "  let bl_low_mv = bl_drop / 1m",
                "  let gap_droop_mv = gap_droop / 1m"]
    for name in ["read_ns", "read_idle_ns", "restore_ns", "access_ns", "restore_idle_ns", "access_idle_ns",
                 "precharge_ns", "wordline_ns", "done_ns", "sense_ns", "bl0_margin_mv", "bl1_margin_mv", "margin_ratio", "bl_low_mv", "gap_droop_mv"]:
        control.append(f'  echo "{name} = ${name}"'.replace("$", "$&"))
    control += ["else",
                '  echo "read bench: $&failed measurements failed, no timing printed"',
                "end",
                "",
                "* every Q just before the next rising CLK, and at the end for the read after the gap",
                "* A failed meas leaves level at -1, while a Q that rests a fraction of a mV below ground is a 0.",
                "let read_errors = 0",
                "let checked = 0"]
    samples = [edges[k + 2] - SAMPLE_BEFORE_NS for k in range(len(reads) - 1)] + [stop_ns - SAMPLE_BEFORE_NS]
    for k, sample in enumerate(samples):
        for column in range(COLUMNS):
            control += ["let level = -1",
                        f"meas tran level find v(q{column}) at={sample:g}n",
                        f"let read_errors = read_errors + ((level gt half) ne {words[k][column]}) + (level le -1)",
                        "let checked = checked + 1"]
    control += [f"if checked eq {len(samples) * COLUMNS}",
                '  echo "read_errors = $&read_errors"',
                "else",
                '  echo "read bench: Q checked only $&checked times, no read_errors printed"',
                "end",
                "rusage all",
                ".endc"]
    lines += control
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "read.sp").write_text(deck())


if __name__ == "__main__":
    main()
