Wake-up attempts
================

Wake-up is the time from EN rising to the first read whose row equals the cells' DC-resolved outputs. The
specification allows at most 10 ms at every corner. It is the design's principal risk at ss_1v40_0c, where the lvt
NMOS at zero gate voltage leaks about 0.04 pA per um, so every chain node moves by picoamps. This page records each
attempt at the limit, with its sizes and what it measured.

Attempt 1
---------

Every pair is an nfet_01v8_lvt of 3/0.5 um under a pfet_01v8 of 0.42/0.7 um, single finger, with a 2 by 2 um MIM on
the first node returned to VSS. The settle bench (a row of 16 cells, VDDA ramped through 2 kohm, 3 samples) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest of 16 cells
   * - ss_1v40_0c
     - 33 to 40 ms, one cell not settled by 40 ms
   * - tt_1v80_27c
     - 8.6 to 12.2 ms

The sizing estimate (each output fall costing C times the drop over the pair current) predicted 14.3 ms at
ss_1v40_0c, so it is optimistic. A cell whose output ends high falls twice, and near balance the first stage's
output moves only at gm times the offset. Each stage then acts as an integrator whose gain-bandwidth is gm over the
node capacitance, about 0.1 pA over a few fF at ss_1v40_0c, and this sets the wake-up.

Attempt 2
---------

Wider NMOS with shared drains, a shorter PMOS and the smallest MIM were each measured on the settle bench (3
samples of 16 cells a corner). Headroom is the smallest drain-source voltage at fs_1v40_70c from the chain bench.

.. list-table::
   :header-rows: 1

   * - Variant
     - NMOS
     - PMOS
     - MIM
     - Headroom at fs (mV)
     - Slowest at ss (ms)
     - Slowest at tt (ms)
     - Verdict
   * - D
     - 1 x 3/0.5
     - 0.42/0.7
     - 1 x 1
     -
     - 30.7 to 37.1
     - 12.0
     - rejected
   * - A
     - 2 x 3/0.5, shared drain
     - 0.42/0.7
     - 1 x 1
     - 261 to 291
     - 32.2 to 36.0
     - 2.3 to 6.6
     - rejected
   * - B
     - 4 x 3/0.5, shared drains
     - 0.42/0.7
     - 1 x 1
     -
     - 21.4 to 34.9
     - 3.4 to 6.2
     - rejected
   * - C
     - 2 x 3/0.5
     - 0.42/0.5
     - 1 x 1
     - 219 to 253
     - 28.7 to 29.6
     - 2.1 to 6.9
     - rejected, headroom too tight
   * - I
     - 2 x 3/0.5
     - 0.42/0.6
     - 1 x 1
     - 243 to 275
     - 30.9 to 32.4
     - 2.3 to 10.0
     - rejected
   * - E, F, G
     - 2 x 3/0.5
     - 0.42/0.35, 0.25, 0.18
     - 1 x 1
     - 120 to 158, or no crossing
     -
     -
     - fails the 200 mV headroom
   * - H
     - 4 x 3/0.5, drains shared (S D S D S)
     - 0.42/0.6
     - 1 x 1
     - 263 over 20 samples
     - 19.9 to 39.5
     - 1.5 to 4.5
     - kept

Variant H quadruples the pair current at ss_1v40_0c (0.65 to 0.81 pA) and brings tt_1v80_27c well inside the limit,
but the slowest cell at ss_1v40_0c still takes 20 to 40 ms. A cell near balance whose first-stage output starts on
the wrong rail can only leave it at gm times its offset, and a stage near its switching point settles with a time
constant of its gain times C over gm (about 30 ms there). Neither depends much on the large-signal fall time that
the wider NMOS shortens.

Attempt 3
---------

Attempt 3 went after where each chain starts at wake rather than how fast a node falls. Every variant below
was run on the settle bench at ss_1v40_0c (rows of 16 cells, seeds 1 to 3 unless noted). The bench now prints two
times for each cell, both from the start of the VDDA ramp. The settle time is when n4 last enters 10% of a rail,
as before. The read time is when n4 last crosses the read port's threshold, the gate voltage at which a replica
port passes half of its full-on current (REF falls at half the rate of a bitline read as 1). That threshold came
out at 1.03 to 1.20 V of 1.40 V at ss_1v40_0c.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change from H
     - Cells over 10 ms (read)
     - Slowest row, settle (ms)
     - Slowest row, read (ms)
     - Verdict
   * - H
     - none
     - 42 of 128 (seeds 1 to 3 and 20001 to 20005)
     - 16.9 to 39.5
     - 16.8 to 39.4
     - kept
   * - L35, L25, L15
     - NMOS 0.35, 0.25, 0.15 um long
     - 14, 15 and 17 of 48
     - 22.0 to 39.9
     - 22.0 to 39.9, one cell unsettled at 40 ms
     - rejected
   * - H, ramp 1 us, 100 us, 1 ms
     - VDDA ramp time
     - 13, 17 and 15 of 48
     - 19.8 to 39.7
     - 19.8 to 39.6
     - no effect
   * - VDDA return
     - MIM returned to VDDA
     - 7 of 48
     - 26.4 to 39.9, one cell unsettled at 40 ms
     - 13.1 to 39.9
     - rejected
   * - No MIM
     - first-node capacitor removed
     - 9 of 128 (seeds 1 to 3 and 20001 to 20005)
     - 0.01 to 37.9
     - 0.01 to 30.9
     - best measured, not kept

The read time is within 1% of the settle time for H, so the 10%-of-rail criterion is not what makes the bench
slow. Once n1 has crossed the second stage's switching point, n4 reaches both the port threshold and the rail
within a few hundred microseconds.

The waveforms of one row explain the rest. At wake every node starts at 0 V, and the generator PMOS and the
first-stage PMOS see the same gate voltage, so they deliver the same charge. Whichever of n0 and n1 has the
larger capacitance arrives later. With the MIM on n0 returned to VSS, n0 needs about 3 fC more than n1, so n1
overshoots by 300 to 450 mV, reaches the rail, and the stages behind it start on alternate rails (n1 high, n2
low, n3 high, n4 low). Every cell whose n4 should end high then has to bring n1 back through its switching point
at the rate set by C over gds, which is the 20 to 40 ms tail. Returning the MIM to VDDA reverses the error
(n1 starts 100 to 250 mV below n0) and roughly halves the slow cells, but those cells now need two full falls of
n2 and n4 against the NMOS leak, about 5 ms each. Without the MIM the two nodes carry nearly equal charge, the
chain starts within about 60 mV of balance, and most rows resolve during the ramp itself. The cells that remain
slow are those whose offset at the ramp's nanoamp currents has the other sign than at the picoamp bias, and they
crawl back exactly like the cells of H.

A lower stage gain did not help. At 0.15 to 0.35 um the stage still starts on a rail, and the shorter NMOS leaks
no more per femtofarad, so the traverse is no faster. At 0.15 um the chain bench (20 samples a corner) gave a
stage gain of only 11.3 to 12.6 at tt_1v80_27c, sf_1v95_0c and fs_1v40_70c, and at ss_1v40_0c and ff_1v95_70c the
bench could not measure the gain (the first stage's output moved less than its 40 mV window), so the shorter lengths were not taken further. The VDDA ramp time has no effect between 1 us and 1 ms,
because the charge imbalance between n0 and n1 does not depend on how fast it is delivered. The header's array
leg can stay as it is.

The no-MIM variant holds every DC target of H (the capacitor changes no operating point) and its noise ratio was
0.0059 with and without the MIM (noise bench at tt_1v80_27c, 1 Hz lower limit). At tt_1v80_27c its slowest
row took 0.01 to 3.5 ms. But it removes the plate that shields n0 from the bitline, which the
architecture relies on for bitline coupling under 10 aF. It is not adopted without a review of the layout's
shielding, and it still misses 10 ms.

The kept cell is H, unchanged. Its slowest row at ss_1v40_0c is 16.9 to 39.5 ms (read time 16.8 to 39.4 ms) over eight rows,
against the specification's 10 ms, so the wake-up row is out of reach at ss_1v40_0c after three attempts. The
best figure measured on any variant is 30.9 ms (read) and 37.9 ms (settle) without the MIM.

Attempt 4
---------

Attempt 4 takes the no-MIM variant and also balances the gate load. n0 carries the gates of both the generator
PMOS and the first-stage PMOS, while n1 carried only the second stage's, so n1, n2 and n3 each get a dummy PMOS
gate drawn like XP1 (source and drain on VDDA, well on VNW). The drawn tile then gives every chain node 1.7 fF
of wire (n4 1.9 fF), and the coupling from any bitline or wordline to n0 or n1 is at most 1.33 aF, so the MIM's
shield is not needed. The noise ratio is 0.0057 at tt_1v80_27c (noise bench, 1 Hz lower limit), and the chain
rows are unchanged: 0% flipped and 48.5% ones at every corner over 200 samples.

The wake bench (row 15 from sleep through the real header, a read every 0.5 ms to 20 ms, bits taken by the
controller-side flops) gave at ss_1v40_0c, with the first-cut read path and the 0.6 fF wire estimate:

.. list-table::
   :header-rows: 1

   * - Sample
     - wake_ms
     - Slowest cells
   * - 1
     - no right row in 20 ms
     - one cell on the wrong rail at 20 ms, others at 11.0 and 14.4 ms
   * - 2
     - 6.5
     - 6.5 ms
   * - 3
     - no right row in 20 ms
     - one cell on the wrong rail at 20 ms, the next at 5.7 ms

So the balanced chain settles most cells within a few milliseconds at ss_1v40_0c, but a row of 16 still holds a
cell that takes longer than 20 ms in two samples of three, and the row stays out of reach there. The remaining
slow cells behave as in attempt 3: their offset at the nanoamp currents of the supply ramp has the other sign
than at the picoamp bias, and they crawl back at gm times their offset. Some of those reads also ran at
ngspice's own step, which the wake bench now limits to 0.2 ns around every read.

The wake bench has since moved to Gear integration, because the trapezoidal rule let a falling chain output in
the macro bench ring beyond the rails over the wake's long steps (doc/failures.rst). With the same three samples
and the reworked read path it now finds the DC-resolved row at 16.0, 8.0 and 16.0 ms, so every cell comes right
within the 20 ms window, but two samples of three still miss the 10 ms limit and the row stays out of reach at
ss_1v40_0c. These runs were made with `signoff sim` on commit 6f3f7fb.

In the macro
------------

The three attempts above were measured on the settle bench, which starts every node at 0 V. The wake bench starts
from the sleep state of the whole macro and reads the row through the real read path every 100 us. There the header
first left VDDA floating at about 0.4 V in sleep, and wake-up at tt_1v80_27c took 14.1 and 25.1 ms over two
samples. With VDDA clamped to ground in sleep the same samples took 5.7 and 7.5 ms. In the sign-off run named in the
README the wake bench gave 5.7 to 9.7 ms at tt_1v80_27c, 6.6, 6.8 and 12.1 ms at sf_1v95_0c and 1.1 ms at
fs_1v40_70c. At ss_1v40_0c no read gave the DC-resolved row in the first 45 ms before the runs reached their
30-minute limit. At ff_1v95_70c no read gave it in 50 ms, but for a different reason: in one sample column 12,
whose cell sat at 1.95 V, read 0 on every read, although the macro bench reads every bit at that corner. That read
fault, with reads 100 us apart, is not understood yet.

Superseded: that read fault was the bitlines floating between reads (DR-16), and the precharge now holds every
line whenever no read is in progress. The wake bench now reads once every cell output of the row stands on its DC
side, on a 1 ms grid, to 20 ms.

The wait that the read controller needs
---------------------------------------

The macro bench waits 80 ms after EN before its reads (the controller's wake_cycles, counted on a slow clock in
that bench), within the 83.9 ms that a 22-bit wake counter gives at 50 MHz. In the clean-clone CI run of commit db3d862 every one of its 31 cells came to its DC-resolved side of
mid-rail by 37.7 ms at ss_1v40_0c (37.7, 15.4 and 33.4 ms over the three samples, as the last crossing in the
saved cell outputs), by 10.8 ms at tt_1v80_27c and by 4.7 ms at the other corners, and every bit was read right at
every corner. The wake bench's 16-cell row at ss_1v40_0c came right at 16.0, 8.0 and 15.5 ms in the same run. The
controller's wake wait is therefore sized for about 40 ms at ss_1v40_0c, with margin, while the wake-up row's
10 ms stays out of reach there.

After the folded devices
------------------------

With the reference column's ports and the cell's NMOS fingers written as one kit device with mult and m, every
mismatch draw changed, and the wake bench now reads on a 1 ms grid once every output of the row has crossed to
its DC side. In the clean-clone CI run of commit fd8a7f7 the locked wake-up row was met at every corner on that draw: the
worst figure was 9.998 ms at ss_1v40_0c (samples 9.998, 0.998 and 6.998 ms), and the slowest cell there crossed
mid-rail for the last time 9.07 ms after EN. The cells and their sizes are those of attempt 4, so this is the same
design on another draw, with a margin of one read slot at ss_1v40_0c.

Wake-up over 13 samples at 0 C
------------------------------

The locked wake-up row runs three samples a corner. Over 13 samples of 16 cells, the 200-sample set's share for
the wake bench, the row misses at 0 C. We ran it at ss_1v40_0c and at tt_1v40_0c (typical transistors, 1.40 V,
0 C), a corner beside the locked ones that no locked row uses, with `signoff sim -j 2 ... wake --samples 13` on
commit 2fbb80d with that corner and the row wake_up_cold added to signoff/bobkey.toml. The table gives
wake_ms and, after the slash, the slowest cell's last crossing of mid-rail in ms (the post script's settle_ms).
Sample 6 at ss_1v40_0c reads a wrong row after every output stands on its DC side, the read path fault that
replica ports on every wordline have since mended (doc/failures.rst), and is marked as a misread.

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_1v40_0c
     - tt_1v40_0c
   * - 1
     - 9.998 / 9.07
     - 4.998 / 4.22
   * - 2
     - 0.998 / 0
     - 0.998 / 0
   * - 3
     - 6.998 / 6.37
     - 3.998 / 2.97
   * - 4
     - 4.998 / 4.37
     - 1.998 / 1.67
   * - 5
     - 9.998 / 9.00
     - 3.998 / 3.87
   * - 6
     - 19.998 / 17.57, misread
     - 9.998 / 7.57
   * - 7
     - 5.998 / 5.77
     - 2.998 / 2.62
   * - 8
     - 7.998 / 7.57
     - 3.998 / 3.32
   * - 9
     - 0.998 / 0
     - 0.998 / 0
   * - 10
     - 19.998, cell 4 not crossed by 20 ms
     - 10.998 / 10.27 (cell 4)
   * - 11
     - 0.998 / 0
     - 0.998 / 0
   * - 12
     - 11.998 / 11.67
     - 5.998 / 5.27
   * - 13
     - 10.998 / 10.00
     - 4.998 / 4.52

In the same run the other corners stayed at 0.998 ms (ff_1v95_70c, fs_1v40_70c), at most 1.998 ms
(tt_1v80_27c) and at most 3.998 ms (sf_1v95_0c). The same cell of sample 10 (row 15, column 4) is the slowest at
every 0 C corner.

What sets the time
~~~~~~~~~~~~~~~~~~

We took the figures below from one cell without mismatch, outside CI, with a set offset in series with XP1's gate
and VDDA ramped from 0 to 1.40 V in 1.5 us, as the header does in the wake bench. At ss_1v40_0c a chain node
carries 8.8 fF (1.7 fF of wire, 1.5 fF of NMOS drain junction, 1.0 fF for the two PMOS gates, and most of the
rest from the NMOS itself), the pair current is 0.72 pA, gm is 22 pS and gds is 0.37 pS, of which 0.25 pS is the
NMOS's. The stage gain is 60, C/gm is 0.40 ms and C/gds is 24 ms. At tt_1v40_0c the pair current is 1.61 pA and
the times are 2.2 times shorter.

The chain decides during the ramp, where its currents are nanoamps, and that decision has a systematic lean. The
nominal chain wakes to a 0 unless the offset exceeds +0.73 mV at ss_1v40_0c (+0.78 mV at tt_1v40_0c), while its
DC output crosses at -0.26 mV (0.00 mV at tt_1v40_0c). A cell inside that window starts on the wrong rails and
has to come back at the stage's small-signal rate:

.. list-table::
   :header-rows: 1

   * - Set offset at ss_1v40_0c (mV)
     - 0
     - +0.10
     - +0.375
     - +0.56
     - +0.73
   * - Last mid-rail crossing (ms)
     - 16.2
     - 12.3
     - 6.1
     - 3.0
     - 0.15

The lean comes from the dummy gates. With source and drain on VDDA, XD1's whole gate couples n1 to the rising
VDDA, while n0's gates couple only through their sources, so n1 runs 2 to 3 mV ahead of n0 and stage 2 resolves
towards a 0. Without the dummies the lean is -1.42 mV, and the ramp time moves it too (+0.22 mV with a 100 us
ramp).

Attempt 5, dummy drains on VSS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each dummy's drain went to VSS, so that its gate sits in saturation like XP0 and XP1 (bk_load's dummy the same):

::

   XD1 VSS n1 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
   XD2 VSS n2 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
   XD3 VSS n3 VDDA VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

On the single cell the lean became -0.23 mV at ss_1v40_0c and within 0.06 mV of the DC crossing at the other
corners, so we expected fewer cells to start on the wrong rails and the slow samples to resolve during the ramp.
They did not. The mismatch draw is the same as in the baseline, yet samples 2, 9 and 11 went from 0.998 ms to 5 to
9 ms while samples 3 and 7 got faster, and sample 10 still had a cell on the wrong side at 20 ms. The decision
during the ramp is set by the PMOS and capacitance mismatch, while the NMOS leak's mismatch only counts at the
picoamp bias, so a cell's ramp decision differs from its DC one by far more than the 1 mV lean.

The variant also fails on current. A dummy whose gate node rests at 0 V (n2 or n3 on the low rail, which every
cell has) is fully on from VDDA to VSS and draws 4.9 uA, against 3 pA for the whole cell before. In the wake bench
VDDA fell to 1.32 V, so its wake figures were also taken at a lower array supply. It is rejected.

Attempt 6, eight NMOS fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every NMOS went from four to eight 3/0.5 um fingers, drains shared (bk_load's NMOS doubled as two 960 um
devices, since the kit has no wider bin):

::

   XN0 n0 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.42 as=0.645 pd=3.28 ps=4.93 mult=8 m=8

and the same for XN1 to XN4. The wire and the PMOS gates do not grow with the NMOS, so the pair current over the
node capacitance rises from 0.081 to 0.097 pA/fF at ss_1v40_0c (+20%), with the gain unchanged at 59. We expected
every recovery to take 0.8 of its time, which the single cell confirmed (14.3 against 11.4 ms at the same offset),
and not enough for sample 10. The extra NMOS area also changes every mismatch draw, so the samples are not the same
cells as in the baseline.

Attempt 7, dummy source and drain on VSS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To remove the lean without a current path, each dummy's source and drain went to VSS (bk_load's dummy the same).
The dummy is then off at any gate voltage and the cell draws 3 pA, as before:

::

   XD1 VSS n1 VSS VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
   XD2 VSS n2 VSS VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
   XD3 VSS n3 VSS VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

On the single cell the lean became -0.57 mV at ss_1v40_0c and -0.12 mV at tt_1v40_0c, a window against the DC
crossing of 0.31 and 0.12 mV in place of 1.0 and 0.78 mV. After attempt 5 we expected at most a reshuffle of which
cells start wrong. The mismatch draw is the baseline's. It came out clearly worse at ss_1v40_0c, with seven samples
over 10 ms against four, although the systematic window shrank. The lean of the nominal chain therefore does not
predict which cells of a mismatched row start wrong, and a lean towards the 0 side, as the baseline has, happens
to suit this draw better than one towards the 1 side.

Results
~~~~~~~

Each entry is wake_ms / the slowest cell's last mid-rail crossing in ms. The run folders are build/base,
build/att1, build/att2 and build/att3b, and build/att3 holds attempts 5 and 6 together (rejected with attempt 5
for its current).

.. list-table:: ss_1v40_0c
   :header-rows: 1

   * - Sample
     - Baseline
     - Attempt 5
     - Attempt 6
     - Attempt 7
     - 5 and 6
   * - 1
     - 9.998 / 9.07
     - 7.998 / 7.32
     - 7.998 / 7.57
     - 9.998 / 9.42
     - 6.998 / 6.87
   * - 2
     - 0.998 / 0.00
     - 8.998 / 8.62
     - 0.998 / 0.00
     - 12.998 / 12.52
     - 7.998 / 7.17
   * - 3
     - 6.998 / 6.37
     - 2.998 / 1.97
     - 5.998 / 5.27
     - 9.998 / 9.82
     - 2.998 / 2.32
   * - 4
     - 4.998 / 4.37
     - 8.998 / 8.57
     - 6.998 / 6.90
     - 14.998 / 14.37
     - 7.998 / 7.17
   * - 5
     - 9.998 / 9.00
     - 9.998 / 9.32
     - 7.998 / 7.37
     - 9.998 / 9.37
     - 7.998 / 7.62
   * - 6
     - 19.998 / 17.57, misread
     - 19.998 / 18.67, misread
     - 19.998 / 15.82, misread
     - 19.998 / 18.47, misread
     - 19.998 / 16.47, misread
   * - 7
     - 5.998 / 5.77
     - 2.998 / 2.72
     - 5.998 / 5.12
     - 19.998 / not crossed
     - 2.998 / 2.82
   * - 8
     - 7.998 / 7.57
     - 7.998 / 7.67
     - 6.998 / 6.42
     - 14.998 / 14.07
     - 6.998 / 6.57
   * - 9
     - 0.998 / 0.00
     - 6.998 / 6.12
     - 0.998 / 0.19
     - 8.998 / 8.72
     - 4.998 / 4.77
   * - 10
     - 19.998 / not crossed
     - 19.998 / not crossed
     - 19.998 / not crossed
     - 19.998 / not crossed
     - 19.998 / not crossed
   * - 11
     - 0.998 / 0.00
     - 4.998 / 4.37
     - 1.998 / 0.00
     - 9.998 / 9.17
     - 3.998 / 3.67
   * - 12
     - 11.998 / 11.67
     - 10.998 / 10.32
     - 10.998 / 9.97
     - 10.998 / 10.77
     - 9.998 / 9.52
   * - 13
     - 10.998 / 10.00
     - 9.998 / 9.82
     - 9.998 / 9.07
     - 8.998 / 8.07
     - 9.998 / 9.22
   * - Worst
     - 19.998
     - 19.998
     - 19.998
     - 19.998
     - 19.998

.. list-table:: tt_1v40_0c
   :header-rows: 1

   * - Sample
     - Baseline
     - Attempt 5
     - Attempt 6
     - Attempt 7
     - 5 and 6
   * - 1
     - 4.998 / 4.22
     - 3.998 / 3.32
     - 3.998 / 3.52
     - 4.998 / 4.27
     - 3.998 / 3.12
   * - 2
     - 0.998 / 0.00
     - 3.998 / 3.72
     - 0.998 / 0.00
     - 5.998 / 5.62
     - 3.998 / 3.07
   * - 3
     - 3.998 / 2.97
     - 1.998 / 0.93
     - 2.998 / 2.42
     - 4.998 / 4.47
     - 1.998 / 1.07
   * - 4
     - 1.998 / 1.67
     - 3.998 / 3.67
     - 2.998 / 2.82
     - 6.998 / 6.52
     - 3.998 / 3.07
   * - 5
     - 3.998 / 3.87
     - 4.998 / 4.00
     - 3.998 / 3.12
     - 4.998 / 4.17
     - 3.998 / 3.27
   * - 6
     - 9.998 / 7.57
     - 9.998 / 8.17
     - 6.998 / 6.87
     - 9.998 / 8.07
     - 8.998 / 7.17
   * - 7
     - 2.998 / 2.62
     - 1.998 / 1.27
     - 2.998 / 2.27
     - 11.998 / 11.52
     - 1.998 / 1.32
   * - 8
     - 3.998 / 3.32
     - 3.998 / 3.27
     - 2.998 / 2.72
     - 6.998 / 6.37
     - 2.998 / 2.82
   * - 9
     - 0.998 / 0.00
     - 2.998 / 2.62
     - 0.998 / 0.04
     - 3.998 / 3.77
     - 2.998 / 1.97
   * - 10
     - 10.998 / 10.27
     - 9.998 / 9.52
     - 18.998 / 18.37
     - 8.998 / 8.72
     - 17.998 / 17.47
   * - 11
     - 0.998 / 0.00
     - 1.998 / 1.87
     - 0.998 / 0.00
     - 4.998 / 3.93
     - 1.998 / 1.57
   * - 12
     - 5.998 / 5.27
     - 4.998 / 4.67
     - 4.998 / 4.52
     - 4.998 / 4.87
     - 4.998 / 4.27
   * - 13
     - 4.998 / 4.52
     - 4.998 / 4.42
     - 4.998 / 4.03
     - 3.998 / 3.47
     - 4.998 / 4.12
   * - Worst
     - 10.998
     - 9.998
     - 18.998
     - 11.998
     - 17.998

Samples over 10 ms were 6, 10, 12 and 13 at ss_1v40_0c and 10 at tt_1v40_0c in the baseline. Attempt 5 left 6, 10
and 12 at ss_1v40_0c and none at tt_1v40_0c, attempt 6 left 6, 10 and 12 and sample 10 at tt_1v40_0c (now 18.998
ms, since the new draw puts that cell nearer balance), and attempt 7 left 2, 4, 6, 7, 8, 10 and 12 and sample 7
at tt_1v40_0c. No attempt meets 10 ms at both corners, and none meets it at ss_1v40_0c, where sample 10 has a cell
on the wrong side at 20 ms in every variant.

Only attempt 6 holds every other row that we checked. On the chain bench (20 samples at tt_1v80_27c, ss_1v40_0c
and fs_1v40_70c, run with attempt 5's dummies as well, which change no DC node there since VDDA is a bench
source) it gives 0% flipped bits and 45% ones at each, with at least 294 mV across every chain device
at fs_1v40_70c, against 0%, 5% and 0% flipped, 40 to 45% ones and 264 mV for the baseline on the same samples,
and the sleep current at ff_1v95_70c (with the same two changes) stays at 0.30 nA. It doubles the cells'
awake current and the NMOS area, and the drawn tile would have to be redrawn.

Levers that cannot close the gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These were worked on the single cell at ss_1v40_0c and not run on the wake bench.

- Gain at the same gate area. A 0.51/0.5 um PMOS (0.255 um2 against 0.252 um2) lowers the gain from 60 to 56 but
  left the recovery at 11.4 ms, because the NMOS sets two thirds of gds. NMOS of 4.29/0.35 and 3.75/0.4 um per
  finger give 0.081 and 0.083 pA/fF and a gain of 56 and 57, no better than 3/0.5 um.
- More NMOS width. Twelve fingers give 0.104 pA/fF, only 7% beyond eight, and the limit for an NMOS-loaded node is
  about 0.12 pA/fF, 1.5 times the baseline, while sample 10 needs more than twice.
- VDDA level. The pair current rises by only 7% per 0.2 V of VDDA (0.67, 0.72, 0.77 and 0.82 pA at 1.2, 1.4, 1.6
  and 1.8 V), and VDDA cannot go above VDD.
- A slower VDDA ramp. With a 1 ms ramp the cell 0.1 mV off crosses for the last time at 6.9 ms against 12.3 ms,
  but the cell at 0 mV still takes 14.8 ms, and a slow array rail needs a soft-start circuit that the header
  does not have.
- Starting every chain node at n0's voltage. Released from balance, four stages grow as the offset times
  (t gm/C)^4/24, so a 0.1 mV cell would reach a rail in about 7.5 ms at ss_1v40_0c. It needs equalizing switches
  on the picoamp nodes, whose off leakage must stay well below the 0.72 pA pair current, so it has not been built.

The chain's offset over 20 samples at ss_1v40_0c has an rms of 11 mV, so 208 cells hold about 1.5 within 0.1 mV
and about 4.5 within 0.3 mV of balance. About half of those start on the wrong rails, and at the stage's C/gds of
24 ms they take 10 ms and more to come back, so with every buildable lever above the row stays out of reach at
ss_1v40_0c on this set. The cell stays as on commit 2fbb80d. Attempt 5 met 10 ms at tt_1v40_0c on this draw, but
only by moving which cells start wrong, and it draws microamps a cell. Attempt 6 is not kept either, since it
misses at both corners and would double the cells' current and NMOS area.

On the present read path
~~~~~~~~~~~~~~~~~~~~~~~~

Replica ports on every wordline (commit 769d931) changed the periphery's device count, which moved every cell's
mismatch draw in the wake bench. On the new draw the row is missed more often (`signoff sim` of wake_up_cold on
commit ecf335b). Each entry is wake_ms:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 to 13
     - Over 10 ms
   * - ss_1v40_0c
     - 19.0, 20.0, 20.0, 20.0, 9.0, 20.0, 20.0, 9.0, 20.0, 19.0, 1.0, 20.0, 1.0
     - 9
   * - tt_1v40_0c
     - 9.0, 20.0, 11.0, 14.0, 4.0, 18.0, 15.0, 4.0, 20.0, 9.0, 1.0, 20.0, 1.0
     - 8

Here 20.0 is the window's end with no right row. The samples that reached it were rerun once from their run
folders with an 80 ms window (plain ngspice in the sign-off's start-up mode, outside CI). The slowest cell whose stages all rest on the rails at the operating point took 67.4 ms at
ss_1v40_0c (sample 2, column 14) and 28.2 ms at tt_1v40_0c. Two cells have their second stage between the rails
at the operating point (n2 at 1.12 V in sample 12 at ss_1v40_0c and 1.16 V at tt_1v40_0c), so their offset is a
fraction of a microvolt. The one at tt_1v40_0c came right at 48.9 ms, while the one at ss_1v40_0c still stood on
the other side at 80 ms. Such a cell's bit is set by noise in silicon, as for the near-balanced cell of
doc/failures.rst.

The wake-up row is therefore out of reach at ss_1v40_0c and at tt_1v40_0c after attempts 5 to 7, and it stays
listed in signoff/pending as unmet there. The locked row's three samples at ss_1v40_0c also miss on the new draw
(19.0, 20.0 and 20.0 ms), while the other locked corners stay at most 8.0 ms (signoff run of commit 769d931 on six
cores). The read controller's 80 ms wait
after EN covers every measured cell except those balanced to a fraction of a microvolt.
