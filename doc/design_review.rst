Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it
by hand. Each finding below keeps its identifier. The last column names the test or run that covers it, or the
part of the project that will, where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 16-bit wake counter waits at most 1.31 ms at 50 MHz, while the cells need several ms at ss_1v40_0c, so all
       five votes agree on an unsettled bit. The gap counter has the same ceiling.
     - serious
     - wake_cycles is 22 bits (83.9 ms at 50 MHz) and gap_cycles 24 bits (335 ms), after DR-27.
     - controller bench (tests/ctrl): its macro model returns wrong data until its settle time after EN, and the
       first word must equal the settled row
   * - DR-2
     - RA decoded combinationally while the controller changed it on the same edge, so with no gap the fifth read
       of row r read row r+1.
     - serious
     - bk_timing latches RE and RA on the rising CLK; the controller launches them on the falling edge.
     - controller bench with gap_cycles = 0 and a macro model that decodes RA 5 ns after the edge with
       row-specific data; macro bench, whose RE and RA come from the controller's RTL and move on the falling CLK,
       reads all 16 rows back to back at every corner
   * - DR-3
     - No bench used the controller's supply, so the crossing between VDDD and VDD was never simulated.
     - serious
     - EN, CLK, RE and RA come through kit buffers on a VDDD source at each corner's vddd.
     - macro and wake benches (bench/tb_io.spice, the macro's sources written from the controller's RTL by
       bench/ctrl_stimulus.sv); the read, power and tile_read benches place the same kit buffers themselves
   * - DR-4
     - One REF fed 16 latches whose inner nodes loaded it, so a 0 was read with 24 mV against a 13 mV latch offset.
     - serious
     - Latch inputs are gates. REF is built as 16 bitlines in one (eight read ports on every wordline, four
       precharge devices and 336 fF of dummy bitline wire), so it falls at half a 1-bitline's rate and the latches'
       kick moves it like a bitline.
     - read bench prints BL and REF at SAE for a 0 and a 1. In the clean-clone CI run of commit fd8a7f7 the two margins were 0.69 to 1.51 of each
       other over the corners and samples, outside the 20% aimed at, listed in signoff/pending (read_margin_ratio);
       no bit was misread
   * - DR-5
     - Nothing limited the bitline swing, so full-swing bitlines alone cost 38 uA of the 60 uA.
     - serious
     - A replica bitline with six discharging ports trips DONE while a bitline read as 1 has fallen about a sixth
       as far, and DONE fires SAE and ends the wordlines through one gate.
     - read bench (BL and REF at SAE, bl_low_mv), power bench (lowest bitline voltage of each cycle). In the clean-clone CI run of commit fd8a7f7 the
       lowest bitline reached 340 to 536 mV below VDDP on the read bench and 342 to 366 mV on the power bench,
       against the 400 mV aimed at, listed in signoff/pending (bitline_swing)
   * - DR-6
     - The read was budgeted at ss_1v40_0c only, but the kit's fs section is slow NMOS, where the NMOS phases take
       1.44 times as long.
     - serious
     - Each phase is budgeted at its own slowest corner, and SAE is timed by the NMOS replica.
     - read bench at all five corners, printing each phase
   * - DR-7
     - The read bench ran on an ideal VDDP, hiding the header's on-resistance and the decap droop at ss_1v40_0c.
     - serious
     - The read bench includes the header and decap and reads back to back; the periphery leg is sized at ss.
     - read bench: read_ns of the last of five back-to-back reads, and of one read after an idle gap
   * - DR-8
     - A bitline under the first node couples 0.2 fF into 61 fF, so each read moves neighbouring first nodes.
     - serious
     - The MIM is gone (DR-17), so the tile keeps bitlines and wordlines away from n0 and n1 and puts a VSS li
       line between the port and the next cell.
     - the tile configuration's coupling bench reads the extraction (largest coupling to n0 or n1, limit 10 aF).
       The step run, bench/tile_step.sp on the extracted tile at ss_1v40_0c (`signoff sim -j 3
       signoff/bobkey_tile.toml tile_step --corner ss_1v40_0c --samples 3`, outside CI, repeated with the bench as
       it stands, which stops unless all 16 first nodes were read, on the tree of commit e574dd4), stepped all
       four bitlines 603 mV down and back sixteen times at 50 MHz with every wordline low. All 16 first nodes were
       read in each sample, no first node moved more than 0.44 uV (kick_nv 426.5 to 436.4), none stood more than
       0.15 uV off after 100 us (drift_nv 1.7 to 145.2), and all 16 outputs of each of the three samples stayed on
       their operating point's side of mid-rail. The outputs were compared directly, not read through the sense
       path
   * - DR-9
     - A pair current floor at ss_1v40_0c and a ceiling at ff_1v95_70c cannot both hold, because the lvt leak rises
       by hundreds of times between them.
     - serious
     - The ff ceiling is dropped and wake-up at ss_1v40_0c is treated as the principal risk.
     - chain bench (pair current at every corner), wake bench (wake_ms at every corner)
   * - DR-10
     - At minimum size the pair does not bias, and ngspice's default gmin hid the real pair current at ss.
     - serious
     - gmin is 1e-15 in every run, and the sizes keep 200 mV on every chain device at every corner.
     - chain bench (smallest drain-source voltage and pair current at every corner)
   * - DR-11
     - A noise ratio of 0.012 needs more first-node capacitance than a MIM over the cell holds, and the first
       stage's output and flicker noise were not budgeted.
     - minor
     - The target is 0.015, split between the first node, the first stage output and flicker noise.
     - noise bench (each node's share at two lower frequency limits; the capacitor is gone since DR-17)
   * - DR-12
     - gmin across 2,560 junctions adds 4.5 nA in the sleep bench, the hvt legs leak 2 nA per um at ff_1v95_70c,
       and a transient that starts awake reads low.
     - minor
     - gmin is 1e-15, the legs get length or stacking, and the idle current is taken at the end of a transient
       from sleep.
     - sleep bench at every corner. Once, outside CI, the sleep bench at ff_1v95_70c without mismatch gave
       0.938 nA with gmin 1e-12 (tree of commit 4ec59db) against 0.301 nA with 1e-15 (tree of commit e574dd4, the
       same sleep bench), from a copy of the configuration whose spice options differ only in gmin
   * - DR-13
     - 8% flips measured on 200 samples exceeds 8% almost half the time when the true rate is 7.8%.
     - minor
     - The offset shift is designed to stay under 0.16 of the offset spread, and the systematic offset under 0.05.
     - chain bench (offset shift of every sample)
   * - DR-14
     - The CI estimate left out the faults, the power and sleep benches, and a free-running clock through a
       millisecond wake.
     - minor
     - The wake bench holds CLK still between reads and reads on a 1 ms grid once every output of the row stands on
       its DC side, the macro bench clocks the controller slowly through the wake, and the faults are counted.
     - CI wall time and bench times in the README
   * - DR-15
     - The plan had VDDD's range reversed and named sf and fs by the library's header.
     - minor
     - Wording corrected.
     - none needed
   * - AL-1
     - The array header leg was sized at ss_1v40_0c, where 256 cells draw under 1 nA, while the array draws its
       most at ff_1v95_70c. No bench drew the whole array's current, so a weak leg would collapse VDDA when hot
       with every bench passing.
     - serious
     - The array leg is sized for 256 cells at ff_1v95_70c, and every bench that includes the header loads VDDA
       with bk_load stand-ins for the cells it leaves out.
     - macro, wake and power benches (bk_load); the macro bench prints VDDA's drop during the reads (under 0.5 mV
       at every corner before the sign-off run); `python3 -m sizing.size_header` prints the leg drops
   * - DR-16
     - While RE stayed high, bk_timing released the precharge outside its window, so the bitlines, REF and the
       replica floated between reads, and at ff_1v95_70c a cell at 1.95 V read 0 on reads 100 us apart.
     - serious
     - The precharge is off only from WLE until the replica latch has resolved, so every line is held whenever
       no read is in progress.
     - read bench (a read after a 5 us idle gap at every corner, read_idle_ns and gap_droop_mv), wake bench
   * - DR-17
     - At wake the heavier of n0 and n1 arrives later. The MIM on n0 let n1 overshoot to a rail, and without it
       n0 still carried one more PMOS gate than n1.
     - serious
     - No MIM on n0. n1, n2 and n3 each carry a dummy PMOS gate drawn like XP1, and the drawn tile gives every
       chain node 1.7 fF of wire.
     - wake bench at every corner (fourth wake-up attempt in doc/wake_up.rst), tile bench on the extraction
   * - DR-18
     - The first cut drew 104 uA reading at 50 MHz against 60 uA, mostly clocked gate charge in the periphery.
     - serious
     - The read path is resized for charge per read: a 0.5 um port wordline device, the wordline turned off by
       DONE in its own driver, WLE gated at the high predecode, a small StrongARM latch, a 0.42 um precharge and
       RA latches that close with WLE in place of clocked flops. Read current stays over the limit (66.9 to 67.9 uA
       at tt_1v80_27c over three samples in the clean-clone CI run of commit fd8a7f7, with the sense latch's cross-coupled NMOS doubled for
       fs_1v40_70c), because a smaller latch or a smaller swing misread at ss_1v40_0c with mismatch
       (doc/failures.rst).
     - power bench, read_current at tt_1v80_27c, with each block's share from its own supply branch
   * - DR-19
     - With the wordline turned off from DONE through three gates the bitline swing stayed near 0.6 V.
     - serious
     - Each wordline driver is a NOR of its select and DONE, so one gate ends the read.
     - read bench (bl_low_mv, lowest bitline below VDDP), power bench
   * - DR-20
     - CI took 4,158 s, wake runs at ss_1v40_0c reached their 30-minute limit without a figure, and the tile,
       model, controller and faults were still to come.
     - serious
     - Wake reads on a 1 ms grid to 20 ms once the row's outputs have crossed and stops at the first right row, the
       read bench reads 5 times and once after a gap, the power bench runs 7 cycles (2 to settle, 5 measured), and
       the sleep bench holds one row of cells.
     - CI wall time printed by .ci/run, each bench's CPU time in the README
   * - DR-21
     - The macro bench's zero-width pulse train set no breakpoints, so its reads ran at ngspice's own step (up to
       4.6 ns), and one bit at sf_1v95_0c was latched wrong.
     - serious
     - A breakpoint train in the read window limits the step (macro and wake benches). With ngspice's own step
       the first-cut circuit misread 9 bits at sf_1v95_0c sample 2 and with a 0.1 ns limit none, every cell
       output being equal to its DC value at its read, so the time step was the cause.
     - macro bench at every corner. The macro bench reads 256 bits, 31 of them from real cells. Its step was held to
       0.5 ns; a run outside CI at tt_1v80_27c sample 1 with 0.25 ns latched all 256 bits alike and gave the same
       VDDA drop (0.043 mV). A 1 ns limit moved that drop by 7% and a 2 ns limit latched one bit wrong. The step is
       now held to 0.5 ns only through the first 10 ns of each 50 MHz cycle, where the read and the latch decide: on
       the macro bench of commit 9d2b105 at tt_1v80_27c sample 1, outside CI, that latched the same bits as the
       limit through whole cycles, gave the same VDDA drop (0.048 mV) and took 3,852 time points against 5,171. In
       the clean-clone CI run of commit fd8a7f7 the VDDA drop at tt_1v80_27c sample 1 was 0.117 mV. The train is now
       a breakpoint every 1 ns from each read's rising CLK to 11 ns after it, where no step was longer than 0.53 ns
       in the 20 macro runs of the clean-clone CI run of commit 263d88b, nor than 0.533 ns in those of commit
       4a9eef0, where the trains start at the first read and the run ends 8 ns after the edge that takes row 15;
       there every bit was latched right and the VDDA drop from the first read to the end was 0.030 to 0.162 mV
       (0.047 mV at tt_1v80_27c sample 1, against 0.117 mV before, whose largest drop came after the last read);
       and the wake runs with a 1 ms step: on copies of the run folders of the clean-clone CI run of commit b20fda4,
       outside CI, that latched every bit right and gave the CI run's VDDA drop at tt_1v80_27c samples 1 and 6,
       ss_1v40_0c samples 1 to 3 and sample 1 of the other three corners, with 8 to 18% fewer Newton iterations;
       with no train two bits at ss_1v40_0c sample 1 were latched wrong (doc/failures.rst, Bench run time). The
       wake bench's 1 ns train against 0.5 ns left every taken row, wake_ms and the settle figures unchanged at
       tt_1v80_27c samples 1 and 2.
   * - DR-22
     - Q swings on VDDP while the controller's flops run on VDDD, 0.55 V higher at fs_1v40_70c, and the benches
       compared Q itself.
     - minor
     - The macro and wake benches judge the bits that the kit flops on VDDD in bench/tb_io.spice captured. The
       read, power and tile_read benches load each Q with a kit gate input on VDDD.
     - function_corners at fs_1v40_70c, wake bench
   * - DR-23
     - CI machines are guaranteed only two cores, and the corners work used about 380 CPU minutes, so on two cores
       sign-off alone would pass the 120 minutes after which nothing lands.
     - serious
     - A CPU budget for the whole run of 11 times the fixed reference run on two cores. The reference column's
       and the cell's parallel devices are one kit device with mult and m, the benches fold the read ports they
       never read, the macro bench holds the step only from each read's rising CLK to 11 ns after it and lets the wake take 1 ms
       steps, the wake bench reads once the row's outputs have crossed, and the controller's widest gap runs in
       Verilator.
     - the two-core clean-clone CI runs of commits 263d88b, 46c9cdf, 4a9eef0 and da3f45a, 10.2, 13.4, 11.8 and
       10.5 times the reference run timed just before each on nearly the same work, in the README's Simulation
       time; the last is within 11 times, but the ratio is not held with margin, so ci_wall_time stays listed
       section; .ci/run prints its core count, wall time and the sign-off runs' CPU time
   * - DR-24
     - A controller counting wake_cycles at 50 MHz through an 80 ms wake needs about 16 million time points, and
       five votes on 16 rows make 80 reads.
     - serious
     - The function run clocks the controller slowly through the wake (four cycles of 20 ms) and at 50 MHz from one
       cycle before the first read, with raw high, so every row is read once. Its clk, en, re and ra come from the
       controller's RTL run in Icarus (bench/ctrl_stimulus.sv), because the RTL inside ngspice's d_cosim made
       the run far slower (doc/failures.rst), and the controller's own q capture and vote are listed as open.
     - function_typical and function_corners, with the macro bench's CPU time in the README
   * - DR-25
     - A generator drawn with three of its four NMOS fingers moves the model and the transistors alike, so no model
       row can fail.
     - serious
     - The planted fault dummy_drain_on_output puts the drain of n2's dummy PMOS on the cell output, a slip outside
       the model's equations: every cell whose n2 sits low reads 1, while the model, which holds every node in its
       sweeps, sees only a second pull-up in the last stage. Expected before it was planted: agree_pct equal to
       the share of model ones, 44.0% on the draw of that time; measured then, 44.0%. On the present draw the
       model gives 99 ones in 200 and the fault's run gave 49.5% in the clean-clone CI run of commit fd8a7f7, so
       model_agreement fails.
     - the fault's own run of model_agreement at tt_1v80_27c in CI
   * - DR-26
     - The replica fault names read_current, which fails with or without it.
     - serious
     - The fault stays as it is and is listed while the read current is over its limit; it raises the read
       current to about 93 uA.
     - faults check in CI, listed in signoff/pending
   * - DR-27
     - The chain's noise is low-pass, so five reads a few milliseconds apart see nearly one noise sample.
     - minor
     - gap_cycles is 24 bits. The model prints the noise correlation time: 2.7 to 6.6 ms at tt_1v80_27c and 50.0 to
       57.5 ms at ss_1v40_0c, so the datasheet sets gap_cycles to 9,000,000 (180 ms at 50 MHz).
     - model bench; controller bench with the widest gap (2^24 - 1 idle cycles between the first two reads)
   * - DR-28
     - dac_bridge drives 0 to 1.0 V unless told otherwise, and q thresholds taken from vddd can miss every 1 at
       fs_1v40_70c.
     - minor
     - The macro bench uses no bridge: the controller's PWL sources swing 0 to the corner's vddd into the kit
       buffers, and kit flops on VDDD take Q.
     - function_corners at ff_1v95_70c and fs_1v40_70c
   * - DOC-1
     - The sleep and read currents were stated as if general: the first is the schematic's, the second one row
       read over and over.
     - minor
     - The datasheet, README and pending say so.
     - none needed
   * - RD-1
     - A wordline driver weaker than the replica's cut its row's swing, so a 1 stood 44 mV below REF and
       misread at ss_1v40_0c.
     - serious
     - Replica ports on every wordline, REF at 3/8 of a 1.
     - read_every_row
   * - WK-1
     - Three samples a corner hid the wake-up miss at 0 C. Over 13 samples rows take over 10 ms at ss_1v40_0c
       and tt_1v40_0c.
     - serious
     - None buildable; out of reach after attempts 5 to 7, listed.
     - wake_up_cold
