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
