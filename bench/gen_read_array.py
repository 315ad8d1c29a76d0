#!/usr/bin/env python3
"""Write bench/read_array.sp, every row of a whole array of read ports read back to back."""

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen_array = _load("gen_array", HERE.parent / "spice" / "gen_array.py")
gen_read = _load("gen_read", HERE / "gen_read.py")

ROWS = 16
COLUMNS = 16
PERIOD_NS = gen_read.PERIOD_NS
FIRST_EDGE_NS = gen_read.FIRST_EDGE_NS
EDGE_NS = gen_read.EDGE_NS

# rows in the order of the controller's raw reads, after one edge with RE low that wakes the latches
READS = list(range(ROWS))

# Every read runs with breakpoints 0.2 ns apart through its first 10 ns, where the lines move and SAE fires,
# and no step is longer than 0.5 ns, since a longer one across the latches' reset flipped a held Q.
STEP_NS = 0.2
ACTIVE_NS = 10
MAX_STEP_NS = 0.5
SAMPLE_BEFORE_NS = 0.2

PERIPH = "xperiph"
READ = f"{PERIPH}.xread"


def data(row, column):
    return gen_array.read_data(row, column)


def clock_edges():
    """Rising CLK times (ns): the RE-low edge, then one read a cycle."""
    return [FIRST_EDGE_NS + PERIOD_NS * k for k in range(1 + len(READS))]


def step_pwl(edges):
    times = set()
    for edge in edges[1:]:
        start = edge - 0.5 + STEP_NS / 2
        times.update(start + index * STEP_NS for index in range(int(round(ACTIVE_NS / STEP_NS)) + 1))
    return " ".join(f"{time:.3f}n {index % 2}m" for index, time in enumerate(sorted(times)))


def array_netlist():
    """Every array position as a read port, its gate on VDDA for a 1 and VSS for a 0, and the cells' static current."""
    return gen_array.array("bk_array_ports", "every position a read port holding the read data",
                           lambda row, column: False,
                           lambda row, column: "VDDA" if data(row, column) else "VSS").splitlines()


def deck():
    edges = clock_edges()
    stop_ns = edges[-1] + PERIOD_NS
    lines = gen_read.head("bobkey read_array: all 16 rows of an array of read ports, back to back at 50 MHz "
                          "(written by bench/gen_read_array.py)",
                          "macro: periphery and 256 read ports, each with its own mismatch draw", "bk_array_ports")
    lines.append("* controller side, awake from the start; rows 0 to 15 in turn, as the controller's raw reads")
    lines += gen_read.controller_side(edges, READS)
    lines += ["", "* step limit in the read windows", f"VSTEP step 0 pwl({step_pwl(edges)})", "RSTEP step 0 1k",
              "", ".option klu"]
    lines += [""] + array_netlist()

    saved = ["clk", "vddd", f"{PERIPH}.vddp", f"{READ}.sae", f"{READ}.ref"]
    saved += [f"bl{column}" for column in range(COLUMNS)] + [f"q{column}" for column in range(COLUMNS)]
    lines += ["", ".save " + " ".join(f"v({node})" for node in saved), ""]

    control = [".control", "set num_threads=1", f"tran 1n {stop_ns:g}n 0 {MAX_STEP_NS}n", "",
               "* every figure starts invalid, so a failed meas is caught",
               "let failed = 0",
               "let half_vddd = v(vddd)[0] / 2",
               "let vddp_start = -1",
               f"meas tran vddp_start find v({PERIPH}.vddp) at={edges[1] - 1:g}n",
               "let failed = failed + (vddp_start lt 0)",
               "let half = vddp_start / 2",
               "let margin1 = 10",
               "let margin0 = 10",
               "let read_errors = 0",
               "let checked = 0"]
    for k, row in enumerate(READS, start=1):
        sample = (edges[k + 1] if k + 1 < len(edges) else stop_ns) - SAMPLE_BEFORE_NS
        control += ["", f"* read of row {row}",
                    "let tclk = -1", "let tsae = -1", "let ref_sae = -1",
                    f"meas tran tclk when v(clk)=$&half_vddd rise={k + 1}",
                    f"meas tran tsae when v({READ}.sae)=$&half rise=1 td=$&tclk",
                    f"meas tran ref_sae find v({READ}.ref) at=$&tsae",
                    "let failed = failed + (tclk lt 0) + (tsae lt tclk) + (ref_sae lt 0)"]
        for column in range(COLUMNS):
            one = data(row, column)
            control += ["let bl_sae = -1", f"meas tran bl_sae find v(bl{column}) at=$&tsae",
                        "let failed = failed + (bl_sae lt 0)"]
            if one:
                control.append("let margin1 = min(margin1, ref_sae - bl_sae)")
            else:
                control.append("let margin0 = min(margin0, bl_sae - ref_sae)")
            control += ["let level = -1",
                        f"meas tran level find v(q{column}) at={sample:g}n",
                        f"let read_errors = read_errors + ((level gt half) ne {one}) + (level le -1)",
                        "let checked = checked + 1"]
    control += ["",
                f"if failed eq 0 and checked eq {len(READS) * COLUMNS}",
                "  let margin1_mv = margin1 / 1m",
                "  let margin0_mv = margin0 / 1m",
                '  echo "read_errors = $&read_errors"',
                '  echo "margin1_mv = $&margin1_mv"',
                '  echo "margin0_mv = $&margin0_mv"',
                "else",
                '  echo "read_array bench: $&failed measurements failed, $&checked bits checked, no figure printed"',
                "end",
                "rusage all",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def main():
    (HERE / "read_array.sp").write_text(deck())


if __name__ == "__main__":
    main()
