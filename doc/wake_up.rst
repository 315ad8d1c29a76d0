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
