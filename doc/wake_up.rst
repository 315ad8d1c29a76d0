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
its DC side. In the clean-clone CI run of commit fd8a7f7 the wake-up row was met at every corner: the worst
figure was 9.998 ms at ss_1v40_0c (samples 9.998, 0.998 and 6.998 ms), and the slowest cell there crossed
mid-rail for the last time 9.07 ms after EN. The cells and their sizes are those of attempt 4, so this is the same
design on another draw, with a margin of one read slot at ss_1v40_0c.
