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

 VDDD: bk_ctrl (rtl/bk_ctrl.sv) --> EN, CLK, RE, RA[3:0] ;  Q[15:0] --> voted 16-bit words
```

## How it works

Each cell is a chain of five identical pairs. In every pair an nfet_01v8_lvt with its gate tied to its source
sets a picoamp current under a pfet_01v8 whose gate is the input. The first pair has its PMOS gate and drain
shorted and sits at its own switching voltage. The four pairs behind it amplify the difference between their
switching voltages and that one, so mismatch alone decides whether the chain output ends at VDDA or at ground.
n1, n2 and n3 each carry a dummy PMOS gate drawn like the first-stage PMOS, so every chain node sees the same
two gates as n0 and the chain wakes near balance. A two-transistor read port turns the output into a bitline
discharge: the output drives the ground-side nfet_01v8 and the wordline the bitline-side one, so read edges
never reach the picoamp nodes.

A read takes one CLK cycle. The bitlines, REF and the replica bitline are held precharged whenever no read is in
progress. On the rising CLK the flop that raises WLE takes RE. WLE releases the precharge, enables the addressed
group of row drivers and closes the four RA latches, which follow RA between reads. Every wordline carries six
replica ports on the replica bitline besides its 16 cells, so the addressed wordline discharges the replica
itself, about three times as fast as a bitline read as 1. A row whose driver is weaker than the others therefore
reads later with the same swing. When the replica trips DONE, the wordline drivers (NOR gates of the row select
and DONE) drop the wordlines in one gate and SAE fires the 16 sense latches. REF is built as 16 bitlines in one,
with six port copies on every wordline, so it falls at 3/8 of the rate of a 1 on the addressed wordline itself.
It sits below the midpoint because the ports' mismatch spreads the bitlines read as 1, while a 0 barely moves.
Every latch compares its bitline with REF, and a NOR latch behind two inverters holds Q until the next read. A replica latch on REF keeps the precharge off until
the latches have resolved. A cell whose output is high reads as Q = 1.

The header cuts both rails in sleep. Its array leg (VDDA) carries only the cells' static current and is clamped to
ground in sleep, and its periphery leg (VDDP) carries the read current with a 9 pF decoupling capacitor.

| Block | File | Ports |
|---|---|---|
| bk_cell | spice/bk_cell.spice | VDDA VNW VSS WL BL |
| bk_port | spice/bk_port.spice | G WL BL VSS |
| bk_header | spice/bk_header.spice | VDD EN VDDA VDDP VSS |
| bk_precharge | spice/bk_precharge.spice | VDDP PCH_B BL |
| bk_refcol | spice/bk_refcol.spice | VDDP VSS PCH_B WL0..WL15 REF DONE |
| bk_sense | spice/bk_sense.spice | VDDP VSS BL REF SAE Q |
| bk_rowdec | spice/bk_rowdec.spice | VDDP VSS RAL0..RAL3 WLE DONE WL0..WL15 |
| bk_timing | spice/bk_timing.spice | VDDP VSS CLK RE RA0..RA3 DONE REF RAL0..RAL3 PCH_B WLE SAE |
| bk_readpath | spice/bk_periph.spice | the read path, each block on its own supply pin for the power bench |
| bk_periph | spice/bk_periph.spice | VDD VSS EN CLK RE RA0..RA3 Q0..Q15 VDDA WL0..WL15 BL0..BL15 |
| bk_array | spice/bk_array.spice (written by spice/gen_array.py) | VDDA VNW VSS WL0..WL15 BL0..BL15 |
| bk_macro | spice/bk_macro.spice | VDD VNW VSS EN CLK RE RA0..RA3 Q0..Q15 |
| bk_load | spice/bk_load.spice | VDDA VNW VSS, the static current and junctions of 16 cells that a bench leaves out |
| bk_tile4 | spice/bk_tile4.spice (written by spice/gen_tile.py), layout/bk_tile4.py | VDDA VNW VSS WL0..WL3 BL0..BL3 |
| bk_ctrl | rtl/bk_ctrl.sv | see Read controller |

The reference column's ports that share their gate and drain nets, and each stage's four NMOS fingers in the
cell, are written as one kit device with mult and m. That keeps each finger's width bin, scales the mismatch draw
as for the fingers' sum and puts one device in place of several into every time point.

## Read controller

bk_ctrl (rtl/bk_ctrl.sv) wakes the macro, reads it and votes the bits. It runs on its own VDDD supply from the
system clock at up to 50 MHz. On start it raises en, waits wake_cycles clocks and then reads rows 0 to 15, each
five times with gap_cycles idle cycles between the reads of a row, and every bit is voted three of five. With raw
high each row is read once and passed on unvoted. re and ra are launched on the falling clk, the macro latches
them on the next rising edge, and q is taken on the rising edge after that. Reads therefore overlap, and with
gap_cycles = 0 a new read goes out every cycle, also from one row to the next.

Rising edges are counted from the one that takes start (edge 0), with w = wake_cycles and g = gap_cycles. A read
is decided on a rising edge, its re and ra follow on the falling edge after it, the macro latches it on the next
rising edge and its q is taken one edge later.

| Event | Raw | Voted |
|---|---|---|
| en and busy rise | edge 0 | edge 0 |
| read k of row r is decided | edge w + 1 + r | edge w + 1 + r (4g + 5) + k (g + 1) |
| id_valid of row r is set, for one cycle | edge w + 3 + r | edge w + 7 + 4g + r (4g + 5) |
| done is set for one cycle, en and busy fall | edge w + 19 | edge w + 83 + 64g |

For example, the transistor-level function run uses raw = 1 and gap_cycles = 0, so the first re rises on the
falling edge after edge w + 1 and the 16 rows come out on edges w + 3 to w + 18, one a cycle.

`make ctrl` runs the testbench and the reset test (tests/ctrl/run_ctrl.sh). The testbench drives the
controller at 50 MHz against a behavioural macro (tests/ctrl/bk_macro_model.sv) that latches re and ra on the
rising edge, decodes the row 5 ns later, returns every row inverted until 10 ms after en rises, and has four cells
that read wrong on two of their five reads. It checks the row and cycle of every read and every word in voted and
raw mode with gaps of 0 and 7 cycles. It also checks that a wake shorter than the settle time shows in the first
word, and that the widest gap (2^24 - 1) leaves exactly that many idle cycles between the first two reads of row
0, where that run stops. Every case runs in Icarus, whose four-state values show an unknown output, except the
widest gap, which runs alone in Verilator (`+widest_gap`): its 16.7 million idle cycles took about 55 s in Icarus
and take about 10 s there. The reset test, in Icarus, counts unknown output bits with rst_n low and the clock still, and after
reset before any start. The planted vote of two of five (tests/faults/ctrl_vote_two_of_five.patch) gives four
failures.

`make flow` runs the stock OpenROAD flow on sky130hd with a 20 ns clock in build/flow (flow/run_flow.sh). It
repairs at ss_n40C_1v60 and ff_n40C_1v95, the library views around VDDD's 1.60 to 1.95 V. At 1.60 V the cells are
slower at -40 C than at 100 C (3.63 against 3.84 ns of setup slack), so the cold view serves as the slow one. The
script then extracts the routed design and takes the worst slack with one corner loaded at a time and a 5% derate.
The tightest setup paths are re and ra, which have half a period from the falling edge to the macro's rising edge,
less the 4 ns allowed for the macro's input buffers. The figures are those of the CI run named in Results.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 3.626 |
| hold_slack_slow_ns | 1.105 |
| setup_slack_fast_ns | 5.061 |
| hold_slack_fast_ns | 0.162 |

The macro bench drives the macro with the controller itself. bench/ctrl_stimulus.sv runs rtl/bk_ctrl.sv in Icarus
with raw high, a clock of four 20 ms cycles through the wake and 50 MHz from one cycle before the first read, and
writes its clk, en, re and ra as PWL sources at the corner's vddd (`make stimulus` writes
build/ctrl/macro_stimulus.spice). Kit buffers on VDDD drive the macro's pins from them, and kit flops on VDDD take
Q. The controller's outputs do not depend on q, so this drives the macro exactly as the controller would, but its
own q capture and vote are not in the transistor-level run: inside ngspice's d_cosim the controller made the run
far slower (doc/failures.rst).

## Model

model/bobkey_model.py, run by the `model` bench once a sample, simulates the sample's own cell. DC sweeps with every
chain node held give each pair's switching voltage and each stage's gain, and the chain's input-referred offset
follows from them as the designer writes it:

    offset = (Vs0 - Vs1) + (Vs2 - Vs1)/A1 - (Vs3 - Vs2)/(A1 A2) + (Vs4 - Vs3)/(A1 A2 A3) - (VDDA/2 - Vs4)/(A1 A2 A3 A4)

`.noise` at the balanced chain gives the input-referred noise from 1 Hz to 10 MHz, which the model prints as an
estimate, since ngspice has no periodic noise analysis. The chance that one read differs from the majority is
that of Gaussian noise beyond the offset, a bit is unstable if a fixed-seed draw falls inside 1 - (1 - p)^1000,
and the noise's corner frequency gives its correlation time, which sets the controller's gap_cycles. The model's
bit is compared with the chain's own DC-resolved output in the same run.

## Layout

The 4 by 4 tile is drawn by layout/bk_tile4.py with gdstk; `make layout` writes build/gds/bk_tile4.gds. Each cell
lays its five stages side by side in the same orientation, so the generator and the first stage are drawn
identically, with every chain wire on li. Wordlines run on met1 and bitlines on met2, and the VSS, VDDA and VNW
straps abut between tiles. A cell is 151 um2 (8,958 F2 with F = 130 nm), well over the 40 um2 that the plan aimed
at. The tile is clean in Magic DRC and matches spice/bk_tile4.spice in netgen LVS in the sign-off. Outside CI, the
kit's two KLayout decks (sky130A_mr.drc with feol=true, and sky130A.lydrc with its front-end rules turned on in a
copy) report nothing on it; as those decks pass an implant edge that lies on a tap edge, the psdm enclosure of the
substrate taps (0.135 um at the array's ends) and the npc enclosure of the poly contacts (0.1 um) were also
measured on the flattened tile with KLayout's region operations. Its extraction gives 1.7 fF of wire on every chain
node, about 15 fF on a wordline and 5 fF on a bitline over four cells, and at most 1.33 aF from any wordline or
bitline to n0 or n1. Stepping all four bitlines of the extracted tile 0.6 V down and back sixteen times at
ss_1v40_0c moved no first node by more than 0.44 uV and no output across mid-rail (bench/tile_step.sp, run outside
CI; doc/design_review.rst, DR-8).

![bk_tile4](doc/tile.png)

The datasheet (doc/datasheet.rst) gives the macro's pins and read timing, the controller's ports and sequence,
every row at every corner with its margin and source, the model against the transistors, the read current by
block, the area and the main plots.

## Results

Every figure below comes from the clean-clone run of .ci/run on commit 9465c3f (2026-12-24) on two cores, from the
schematic except the tile rows, which are from the extracted tile, and the model's and the controller's rows.
doc/datasheet.rst gives every row at every corner with its margin. Each open row stands in signoff/pending with
its figures. tt_1v40_0c (typical transistors, 1.40 V, 0 C) is a corner of the project's own rows.

| Row (limit) | tt_1v80_27c | ss_1v40_0c | ff_1v95_70c | sf_1v95_0c | fs_1v40_70c | tt_1v40_0c | Met |
|---|---|---|---|---|---|---|---|
| function_typical, wrong bits (0) | 0 in each of 8 samples | | | | | | yes |
| function_corners, wrong bits (0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | | yes |
| flipped_bits (8%) | 0% | 0.5% | 0.5% | 0.5% | 0% | | yes |
| fraction_of_ones (40 to 60%) | 49.5% | 50.0% | 49.0% | 49.5% | 49.5% | | yes |
| unstable_bits (6%, model) | 0% | | | | | | yes |
| model_agreement (97%, model) | 100% | | | | | | yes |
| read_cycle (20 ns) | 4.91 to 4.93 ns | 13.2 to 13.3 ns | 3.60 to 3.62 ns | 4.62 to 4.64 ns | 7.90 to 7.92 ns | | yes |
| read_every_row, misread bits over 12 arrays (0) | | 0 | | | | 0 | yes |
| wake_up (10 ms) | 2.0 to 5.0 ms | 19.0 to 20.0 ms | 1.0 ms | 3.0 to 8.0 ms | 1.0 to 2.0 ms | | no, at ss_1v40_0c |
| wake_up_cold, 13 samples (10 ms) | | 1.0 to 20.0 ms, 9 over | | | | 1.0 to 20.0 ms, 8 over | no |
| read_current (60 uA) | 67.9 to 69.8 uA | | | | | | no |
| power_down_current (20 nA) | 0.0048 nA | 0.0006 nA | 0.30 nA | 0.0039 nA | 0.27 nA | | yes |
| controller bench and reset test (0) | 0 failures, 0 unknown outputs | | | | | | yes |
| controller flow (0 violations, slack at least 0) | 0 violations; setup 3.63 and 5.06 ns, hold 1.10 and 0.16 ns at the slow and fast corners | | | | | | yes |
| tile_flipped_bits, tile_fraction_of_ones (extracted) | 0%, 47.1% | 0%, 47.1% | 0.96%, 48.1% | 0.48%, 47.1% | 0%, 47.1% | | yes |
| tile_read_cycle (extracted, 20 ns) | 5.34 to 5.42 ns | 14.5 to 14.7 ns | 4.00 to 4.01 ns | 5.05 to 5.09 ns | 8.64 to 8.87 ns | | yes |
| tile_first_node_coupling (extracted, 10 aF) | 1.33 aF | | | | | | yes |

The read cycle counts from the precharge of one read to the latched row of the next, the restore after the
previous read plus the access from CLK to Q (3.5 and 9.7 ns at ss_1v40_0c). The main function is met at every
corner and sample of function_corners, and at tt_1v80_27c over the eight samples of function_typical. Every one of
the 24 whole arrays of read_every_row reads every bit, with the smallest margin of a 1 at 158 to 220 mV and of a 0
at 174 to 200 mV per sample. The wake-up row is missed at ss_1v40_0c, and over the 200-sample set (wake_up_cold)
at ss_1v40_0c and at tt_1v40_0c, where 20.0 ms is the window's end with no right row. After three recorded
attempts it is out of reach there, because a chain near balance leaves a wrong start only at gm times its offset,
with a stage time constant of about 24 ms at ss_1v40_0c (doc/wake_up.rst). It is met at the other corners. The
read current is over its limit because every smaller read path misread at ss_1v40_0c with mismatch. Its figure is
for one row read over and over, so the address never steps and no Q pin toggles. Reads that step the row address,
as the controller's do, draw more. The replica fault raises it to 93 to 94 uA, but since the row already fails it
catches nothing yet. The model's and the controller's faults are caught. On the read bench the BL-to-REF margin
of a 0 is 0.51 to 0.67 of that of a 1, because REF sits at 3/8 of a 1, and the lowest bitline reaches 499 to 713
mV below VDDP, over the 400 mV aimed at; both are listed.

### Simulation time

The last two-core run (`git clone -q . ../ci-check && cd ../ci-check && CI=true HOME=$(mktemp -d) taskset -c 0,1
bash .ci/run`, on commit 9465c3f) was green and took 5,057 s of wall time, and its sign-off runs used 9,920 s of
CPU (.ci/run prints both, with its core count). The fixed reference run (../shared/calibration/run) took 257 s on
one core of the same machine just before it and 311 s just after, while another job ran on other cores, so the
run took 16 to 20 times the reference, over the 11 times that the plan allows. Against the run of commit da3f45a
(2,205 s, 10.5 times 210 s) it adds two rows that the specification's sets call for: read_every_row (24 runs of
256 read ports, about 2,200 s of CPU) and wake_up_cold (26 wake runs, of which 23 are new, about 1,700 s of CPU,
since the samples that miss run the whole 20 ms window). The macro runs also took about 1.5 times as long as in
that run, 1.2 times against the reference. Both the ratio and the benches' times stay in signoff/pending. On machines whose reference takes
twice as long, the two-core run would pass the 120 minutes within which CI must end, so CI wants more than two
cores there. Each run's time below is the wall time of its run folder in the run of 9465c3f, with two runs at a
time on the two cores, and the plan's budgets are for the slower machines, where the reference takes about twice
as long as here.

| Bench | Runs in CI | Plan's budget each | Measured each | CPU in all |
|---|---|---|---|---|
| macro | 20 | 2 min | 149 s median, 164 s at most | 2,942 s |
| read_array | 24 | none in the plan | 91 s median, 117 s at most | 2,212 s |
| wake | 38 | 1.5 min | 41 s median, 106 s at most (ss_1v40_0c) | 1,960 s |
| chain | 1,000 | 1.2 s | 0.6 s median, 1.2 s at most | 620 s |
| read | 15 | 1.5 min | 41 s median, 57 s at most | 632 s |
| tile_read (tile configuration) | 15 | 15 min for the tile benches | 24 s median, 29 s at most | 373 s |
| flow | 1 | 5 min | 285 s on two threads | 285 s of wall time |
| model | 200 | 3 s | 0.9 s median, 1.2 s at most | 173 s |
| tile (tile configuration) | 65 | (with tile_read) | 1.9 s median | 132 s |
| ctrl | 1 | 5 min | 51 s | 51 s |
| power | 3 | 1.5 min | 29 s median | 82 s |
| sleep | 5 | 1.5 min | 18 s median | 92 s |
| faults: the model's 200 samples, the controller's bench, the replica's 3 power runs | 204 | 20 min | 189 s, 45 s and 96 s in all | 330 s |

The read_array bench keeps a breakpoint every 0.2 ns through the first 10 ns of each of its 16 reads. Without
them it took 51 s in place of 82 s on one sample outside CI, but the smallest margins moved from 158 and 193 mV to
129 and 153 mV, so they stay.

The macro bench is over its budget, at about 300 s a run on the slower machines against 2 minutes, and is a third of
the CPU; this stays in signoff/pending. Against the corners work it was cut by writing the reference column's shared
ports and the cell's NMOS fingers as one kit device with mult and m (the read bench went from 108 to 72 s at
tt_1v80_27c with the same figures without mismatch, and the chain bench from 0.8 to 0.5 s a run), by holding the
step only in each read's window, by clocking the controller in four slow cycles through the wake, and in the last
step by letting the wake take 1 ms steps and holding the read window with a breakpoint every 1 ns from its
rising CLK to 11 ns after it in place of every 0.5 ns to 9.5 ns (8 to 18% fewer Newton iterations, the same bits and VDDA drop
on the runs outside CI listed in doc/failures.rst; the macro's median went from 134 to 112 s). The controller's widest gap runs in Verilator
(ctrl from 71 to 32 s), and global placement runs without its timing- and routability-driven passes (flow from 180
to 150 s, the same slacks within 0.02 ns). ngspice's bypass froze the slow wake and misread on the read bench, a
stop and resume at the end of the wake did not converge, and the controller inside d_cosim made the run slower.
A larger trtol (14) cut the macro's iterations by another 10 to 16% but latched 10 bits wrong at ss_1v40_0c
sample 1, so it is not taken (doc/failures.rst, Bench run time). In commit a36a37b the read trains start at the
first read rather than a cycle before it and the run ends 8 ns after the edge that takes row 15 rather than 25 ns
(2.2% fewer iterations); since commit da3f45a both follow the first and last reads of the controller's own run, written by the stimulus generator. Taking the 16 kit flops off Q stalled KLU in the wake, and with pivrel 0.1 it saved about 8%
of a macro run; the flops stay, since DR-22 asks for them. The chain bench's bisection and sweep at 1.8 V and 27 C
are 45% of its run but give DR-13's offset shift, so they stay too.

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
Magic, netgen, KLayout, Icarus, Verilator with a C++ compiler, Yosys, OpenROAD with its flow scripts in
`$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. Anything not met yet is listed, with its reason, in `signoff/pending`.

On a fresh machine, set up and run the sign-off of both configurations (the macro's schematic and the drawn
tile) with

    python3 -m pip install -r requirements.txt && make signoff

and run the project's own tests with

    make test

`.ci/run` does both, then prints `signoff/pending`, its core count, its wall time and the CPU time of the
sign-off runs. While designing, one bench runs at one corner with `make sim BENCH=read CORNER=ss_1v40_0c
SAMPLES=3`, and `make crossings` runs each block's shortest bench at the corners beside the locked ones
(doc/crossings.rst). `make ctrl` and `make flow` run the controller's testbenches and its flow, `make stimulus`
writes the controller's sources for the macro bench, and `make plots` draws the datasheet's plots from a sign-off
run.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, spice/gen_array.py, which writes the array netlists, and spice/gen_tile.py, which writes the tile's schematic |
| rtl/ | the read controller |
| flow/ | the controller's OpenROAD flow script, its configuration and constraints |
| model/ | the Python model of the cell's errors and noise |
| layout/ | the tile's gdstk script, its plot and the coupling reader for its extraction |
| bench/ | ngspice testbenches, their generators, their readout and the controller's stimulus for the macro bench |
| sizing/ | table generators and sizing scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, wake-up attempts, crossings, the plots and their generators (doc/plots, doc/results.py) |
| tests/ | pytest tests, the controller's testbenches (tests/ctrl); tests/cases holds their inputs and tests/faults the planted faults |
