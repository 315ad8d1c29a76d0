#!/usr/bin/env python3
"""Drive and load tables of the read path at every corner, written to build/read_tables.json."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing import kit  # noqa: E402

OUTPUT = kit.ROOT / "build" / "read_tables.json"

# WL device lengths tried for the read port and the REF port (um)
PORT_LENGTHS = [0.15, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0]

# bitline held this far below the rail while the port current is taken
PORT_DROP = 0.15

FREQUENCY = 1e6


def diffusion(width):
    """Drain or source area (um2) and perimeter (um) of a single-finger device, 0.29 um contact strip."""
    return f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * width + 0.58:.3f} ps={2 * width + 0.58:.3f}"


def port_deck(length):
    """Current and off-state capacitance of one read port seen from its bitline."""
    return f"""
VBL bl 0 {{vdd-{PORT_DROP}}} ac 1
VWL wl 0 {{vdd}}
VG g 0 {{vdd}}
XMB bl wl mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l={length} {diffusion(0.42)}
XMG mid g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {diffusion(0.42)}
.control
set num_threads=1
op
let ion = -i(VBL)
echo "ion = $&ion"
alter VWL dc=0
ac lin 1 {FREQUENCY} {FREQUENCY}
let coff = -imag(i(VBL)) / (2 * pi * {FREQUENCY})
print coff
.endc
"""


DEVICE_DECK = f"""
VDN dn 0 {{vdd}}
VDP dp 0 0
VSP sp 0 {{vdd}}
VGN gn 0 {{vdd}}
VGP gp 0 0
VSR sr 0 {{vdd}}
VDR dr 0 {{vdd-0.3}}
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {diffusion(1)}
XP dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15 {diffusion(1)}
XR dr gp sr sr sky130_fd_pr__pfet_01v8 w=1 l=0.15 {diffusion(1)}
.control
set num_threads=1
op
let n_on = -i(VDN)
let p_on = -i(VSP)
let p_restore = -i(VSR)
echo "n_on_per_um = $&n_on"
echo "p_on_per_um = $&p_on"
echo "p_restore_per_um = $&p_restore"
.endc
"""


# sense latch input device with SAE low: drain precharged, tail one threshold down
SENSE_DECK = f"""
VIN in 0 {{vdd-{PORT_DROP}}} ac 1
VD d 0 {{vdd}}
VS s 0 {{vdd-0.5}}
XM d in s 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 {diffusion(0.84)}
.control
set num_threads=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cin = -imag(i(VIN)) / (2 * pi * {FREQUENCY})
print cin
.endc
"""


# two square MIM capacitors, for the area density and the edge growth of the kit's model
MIM_SIDES = (10, 20)
MIM_DECK = f"""
VA a 0 0 ac 1
VB b 0 0 ac 1
XCA a 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDES[0]} l={MIM_SIDES[0]}
XCB b 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDES[1]} l={MIM_SIDES[1]}
.control
set num_threads=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let mim_small = -imag(i(VA)) / (2 * pi * {FREQUENCY})
let mim_large = -imag(i(VB)) / (2 * pi * {FREQUENCY})
print mim_small
print mim_large
.endc
"""


def corner_tables(corner):
    table = kit.run(DEVICE_DECK, corner)
    table.update(kit.run(SENSE_DECK, corner))
    table.update(kit.run(MIM_DECK, corner))
    table["port"] = {}
    for length in PORT_LENGTHS:
        figures = kit.run(port_deck(length), corner)
        table["port"][str(length)] = figures
    return table


def main():
    corners = kit.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(corners, pool.map(corner_tables, corners.values())))
    for name, corner in corners.items():
        results[name]["vdd"] = corner["vdd"]
    OUTPUT.parent.mkdir(exist_ok=True)
    OUTPUT.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
