Crossings
=========

The locked corners pair slow devices with low supply and cold, and fast devices with high supply and hot. The
specification's ranges also allow the other pairings, so each block's shortest bench was run once, outside CI,
at four more corners that signoff/bobkey.toml defines and no row names. `make crossings` runs them and leaves
its logs in build/crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply, temperature
     - Resistors and capacitors
   * - ss_1v95_0c
     - ss
     - 1.95 V, 0 C (VDDD 1.60 V)
     - high
   * - ff_1v40_70c
     - ff
     - 1.40 V, 70 C (VDDD 1.95 V)
     - low
   * - tt_1v80_27c_rc_high
     - tt
     - 1.80 V, 27 C
     - high
   * - tt_1v80_27c_rc_low
     - tt
     - 1.80 V, 27 C
     - low

Cell
----

The chain bench ran 20 mismatch samples at each crossing (`signoff sim -j 2 signoff/bobkey.toml chain --corner C
--samples 20`, on commit 836a300's cell).

.. list-table::
   :header-rows: 1

   * - Corner
     - Flipped
     - Ones
     - Pair current (pA)
     - Smallest Vds (mV)
     - Stage gain
   * - ff_1v40_70c
     - 0%
     - 55%
     - 177 to 211
     - 389
     - 48.8 to 49.9
   * - tt_1v80_27c_rc_high
     - 0%
     - 55%
     - 10.2 to 12.5
     - 391
     - 60.1 to 61.2
   * - tt_1v80_27c_rc_low
     - 0%
     - 55%
     - 10.2 to 12.5
     - 391
     - 60.1 to 61.2
   * - ss_1v95_0c
     - 0%
     - 55%
     - 0.77 to 0.96
     - 382
     - 41.4 to 175

At ss_1v95_0c a cell that resolves to 0 rests at 0.19 to 0.21 V of 1.95 V. At 0 C the lvt NMOS of the last stage
leaks only about 0.5 pA at that drain voltage, and the gate-induced drain leakage of the PMOS, whose gate sits at
VDDA and drain near ground, supplies about as much, so the low level settles about a tenth of the rail up. The
chain bench once stopped these runs at a check that the output lies within 10% of a rail. It now judges the
output by the read port's ground-side NMOS instead, whose threshold it takes from the kit at the corner in the
same operating point: a 0 must lie below half that threshold and a 1 above the midpoint of threshold and rail.

The ss_1v95_0c row above is from that bench on commit 951f035 (`signoff sim signoff/bobkey.toml chain --corner
ss_1v95_0c --samples 20 -j 2`, outside CI). All 20 runs gave their figures. The port's threshold came to 0.74 to
0.95 V, so every 0 stood at most 27% of its own port's threshold, and every 1 sat at the 1.95 V rail. No bit
flipped against 1.8 V and 27 C, and the ones came to 55%. Each run took about 0.44 s of ngspice time at
tt_1v80_27c, as before the change. The chain holds no resistor or capacitor of the kit, so its two passive
crossings equal tt_1v80_27c.

Header and sleep
----------------

The sleep bench (`signoff sim -j 2 signoff/bobkey.toml sleep --corner C`) drew 0.0034 nA at ss_1v95_0c, 0.29 nA
at ff_1v40_70c and 0.0045 nA at both passive crossings, against 20 nA. The periphery's decoupling MIM is the only
kit capacitor on this path, and it changes no sleep current.

Read path and wake-up
---------------------

The read bench was run once without mismatch at each crossing on commit 769d931 (`signoff sim`, one run each),
with replica ports on every wordline and REF at 3/8 of a 1. It read every bit, including the read after the idle
gap, at all four:

=====================  ========  ============  ============  ============  ===========
Crossing               read_ns   read_idle_ns  0 margin, mV  1 margin, mV  bl_low_mv
=====================  ========  ============  ============  ============  ===========
ss_1v95_0c             5.27      5.26          238           374           625
ff_1v40_70c            6.63      6.70          170           266           435
tt_1v80_27c_rc_high    4.93      4.94          217           339           569
tt_1v80_27c_rc_low     4.94      4.97          217           340           561
=====================  ========  ============  ============  ============  ===========

Every read is well inside 20 ns. The margin of a 0 is about 0.64 of that of a 1 at every crossing, as at the
locked corners, because REF sits at 3/8 of a 1.

The wake bench was run with two mismatch samples at each crossing on the same commit (`signoff sim -j 2
signoff/bobkey.toml wake --corner C --samples 2`; without mismatch the cells sit at balance and no row comes
right):

=====================  ===============  ====================
Crossing               wake_ms          slowest cell (ms)
=====================  ===============  ====================
ss_1v95_0c             17.0, 8.5        16.6, 8.5
ff_1v40_70c            0.5, 0.5         0.05, 0.06
tt_1v80_27c_rc_high    1.5, 1.0         1.1, 0.7
tt_1v80_27c_rc_low     1.5, 1.0         1.1, 0.7
=====================  ===============  ====================

At ss_1v95_0c, slow devices at 0 C as at the locked ss_1v40_0c, one sample misses the 10 ms wake-up limit, for
the same reason as there (doc/wake_up.rst); signoff/pending lists it with the locked corner's miss.
