Design failures
===============

Each entry records a design that did not work on the way, what caused it and how it was fixed.

Chain bench printed figures from a failed operating point
---------------------------------------------------------

Run without mismatch at ss_1v40_0c and fs_1v40_70c, the chain sits exactly on its switching point.
Every homotopy failed, the transient operating point left the output between the rails, and the
bench still printed an offset of -541 mV, a stage gain of 1.7 and a negative pair current. The
bench now stops when the output is not within 10% of a rail or the generator carries no current.

Wider NMOS and a smaller capacitor barely shortened wake-up at ss_1v40_0c
--------------------------------------------------------------------------

Four 3/0.5 um NMOS fingers with shared drains and the smallest MIM raised the pair current at
ss_1v40_0c from about 0.15 pA to 0.65 to 0.81 pA, but the slowest cell of 16 still took 20 to 39 ms.
A cell near balance leaves the rail at the rate set by its output conductance, so each stage settles
with a time constant of gain times C over gm (about 30 ms there), whatever the large-signal fall
time. The sizing estimate, which counts two falls and the first node's settling, gives 9.5 ms and
misses this term. The row stays open for a third attempt, which has to attack that time constant.

Shorter PMOS lost the headroom at fs_1v40_70c
---------------------------------------------

A 0.42/0.35 um PMOS left 120 to 158 mV across the generator PMOS at fs_1v40_70c, and at 0.25 and
0.18 um the chain bench could not find its crossing there. The PMOS stays at 0.6 um (263 mV over
20 samples).

Shorter NMOS gave no speed
--------------------------

Below 0.5 um the lvt Vgs = 0 leak per um falls (0.085 pA at 0.2 um against 0.18 pA at 0.5 um for
3 um at ss_1v40_0c) as fast as its early voltage, so the output time constant hardly moves. Only
0.15 um halves it, and there the stage gain drops to about 19.

Fraction of ones below 40% on 20 and 80 samples
-----------------------------------------------

The 35% and 37.5% came from the first 20 and 80 seeds. Over 200 samples at tt_1v80_27c the first
cut gave 48% ones and a mean offset of -0.52 mV (-0.03 sigma, standard error 0.07 sigma), and a
chain without mismatch resolves within 0.02 mV of balance at tt, ff and sf. There is no systematic
offset between the generator and the first stage to fix.
