# bobkey

bobkey is a 256-bit chip-identity macro on SKY130 for a disposable ECG patch. A 16 by 16 array of
two-transistor amplifier PUF cells is read one row of 16 bits at a time through precharged bitlines and one sense
latch per column. Each cell is a chain of five identical sub-threshold pairs: the first generates its switching
voltage, the next four amplify the mismatch between their own switching voltages and that one to a rail. The
macro runs from 1.40 to 1.95 V at 0 to 70 C and sleeps behind a PMOS header between authentications.

```
 VDD (always on) --+------------------+---------- VNW (cell n-wells, tied to VDD)
                   | bk_header        |
          EN --> [driver on VDD] --> VDDA leg (array)    VDDP leg + decap (periphery)
                                      |                       |
 CLK, RE, RA[3:0] -> bk_timing -> RAL[3:0], PCH_B, WLE, SAE -> bk_rowdec -> WL[15:0]
                                      |                       |
                    16 x 16 bk_cell array --> BL[15:0]   bk_refcol --> REF, DONE
                    bk_precharge on every BL
                    16 x bk_sense (gates on BL and REF) --> Q[15:0]
```

## How it works

Each cell is a chain of five identical pairs. In every pair an nfet_01v8_lvt with its gate tied to its source
sets a picoamp current under a pfet_01v8 whose gate is the input. The first pair has its PMOS gate and drain
shorted and sits at its own switching voltage. The four pairs behind it amplify the difference between their
switching voltages and that one, so mismatch alone decides whether the chain output ends at VDDA or at ground. A
two-transistor read port turns the output into a bitline discharge: the output drives the ground-side nfet_01v8
and the wordline the bitline-side one, so read edges never reach the picoamp nodes.

A read takes one CLK cycle. bk_timing latches RE and RA on the rising CLK and precharges the bitlines in a
self-timed window. The addressed wordline and the replica wordline then rise together. The replica bitline falls
eight times as fast as a bitline read as 1, and when it trips DONE, SAE fires the 16 sense latches and the wordlines
drop. REF is built as 16 bitlines in one and falls at half the rate of a 1, so every latch compares its bitline with
the midpoint. A cell whose output is high reads as Q = 1.

The header cuts both rails in sleep. Its array leg (VDDA) carries only the cells' static current and is clamped to
ground in sleep, and its periphery leg (VDDP) carries the read current with a 9 pF decoupling capacitor.

| Block | File | Ports |
|---|---|---|
| bk_cell | spice/bk_cell.spice | VDDA VNW VSS WL BL |
| bk_port | spice/bk_port.spice | G WL BL VSS |
| bk_header | spice/bk_header.spice | VDD EN VDDA VDDP VSS |
| bk_precharge | spice/bk_precharge.spice | VDDP PCH_B BL |
| bk_refcol | spice/bk_refcol.spice | VDDP VSS PCH_B WLR REF DONE |
| bk_sense | spice/bk_sense.spice | VDDP VSS BL REF SAE Q |
| bk_rowdec | spice/bk_rowdec.spice | VDDP VSS RAL0..RAL3 WLE WL0..WL15 WLR |
| bk_timing | spice/bk_timing.spice | VDDP VSS CLK RE RA0..RA3 DONE RAL0..RAL3 PCH_B WLE SAE |
| bk_periph | spice/bk_periph.spice | VDD VSS EN CLK RE RA0..RA3 Q0..Q15 VDDA WL0..WL15 BL0..BL15 |
| bk_array | spice/bk_array.spice (written by spice/gen_array.py) | VDDA VNW VSS WL0..WL15 BL0..BL15 |
| bk_macro | spice/bk_macro.spice | VDD VNW VSS EN CLK RE RA0..RA3 Q0..Q15 |
| bk_load | spice/bk_load.spice | VDDA VNW VSS, the static current of 16 cells that a bench leaves out |

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from one sign-off run,
`signoff run signoff/bobkey.toml` in CI's clean clone of commit d964029, on 2026-12-22. The model and controller
rows are not built yet and stand in `signoff/pending` with every other open item.

| Row (limit) | tt_1v80_27c | ss_1v40_0c | ff_1v95_70c | sf_1v95_0c | fs_1v40_70c | Met |
|---|---|---|---|---|---|---|
| function_typical, latched bits wrong (0) | 0 of 8 samples | | | | | yes |
| function_corners, latched bits wrong (0) | 0 | 0 | 0 | 0, 1, 0 | 0 | no |
| flipped_bits (at most 8%) | 0% | 0% | 0% | 0% | 0% | yes |
| fraction_of_ones (40 to 60%) | 48.5% | 48.5% | 48.5% | 48.5% | 48.5% | yes |
| read_cycle (at most 20 ns) | 3.98 to 4.05 ns | 8.31 to 8.81 ns | 3.07 to 3.12 ns | 3.47 to 3.52 ns | 6.85 to 6.96 ns | yes |
| wake_up (at most 10 ms) | 5.7 to 9.7 ms | no correct row in 45 ms (runs stopped at their 30-minute limit) | no correct row in 50 ms (one column misread) | 6.6, 6.8, 12.1 ms | 1.1 ms | no |
| read_current (at most 60 uA) | 104.4 to 104.8 uA | | | | | no |
| power_down_current (at most 20 nA) | run killed (out of memory) | 0.007 nA | 0.20 nA | 0.012 nA | 0.17 nA | no (tt not measured) |
| unstable_bits, model_agreement | not built | | | | | |
| controller rows | not built | | | | | |

The chain bench also shows the cell's operating margins over the 200 samples of each corner: the smallest
drain-source voltage in any chain is 258 mV (fs_1v40_70c), the smallest stage gain 48.8 (fs_1v40_70c), the pair
current 0.61 to 0.89 pA at ss_1v40_0c and 197 to 265 pA at ff_1v95_70c, and the offset spread 16.0 mV at every
corner, with an rms shift against 1.8 V and 27 C of at most 0.22 mV.

The CI run (.ci/run, tests and sign-off) took 4,158 s of wall time on 8 cores, against CI's 7,200 s. The wake
bench dominates: at ss_1v40_0c and ff_1v95_70c no row came right, so its runs read every 100 us until the end of
the 50 ms window or the 30-minute run limit,
then come the macro bench (about 5 minutes a run, 20 runs) and the 1,000 chain runs (about 2.5 s each).

Wake-up at ss_1v40_0c is the design's principal risk. Three recorded attempts at the cell (doc/wake_up.rst) did not
bring it under 10 ms, because a cell near balance whose first stage wakes on the wrong rail leaves it only at its
picoamp bias current times its small offset.

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Anything not met yet is
listed, with its reason, in `signoff/pending`.

On a fresh machine, set up and run the sign-off with

    python3 -m pip install -r requirements.txt && make signoff

and run the project's own tests with

    make test

`.ci/run` does both, then prints `signoff/pending`. While designing, one bench runs at one corner with
`make sim BENCH=read CORNER=ss_1v40_0c SAMPLES=3`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and spice/gen_array.py, which writes the array netlists |
| bench/ | ngspice testbenches and their readout |
| sizing/ | table generators and sizing scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
| tests/ | pytest tests; tests/cases holds their inputs |
