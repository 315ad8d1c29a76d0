Design failures
===============

Each entry records a design that did not work on the way, what caused it and how it was fixed.

Operating points converged on a wrong bit
-----------------------------------------

The chain's pair current is 0.1 to 50 pA, and ngspice's default abstol of 1 pA is the same size, so an operating
point could stop before the cell's nodes had found their bit. We set abstol=1e-17 for every run, in the sign-off
configuration's spice options, well below the smallest pair current.

Offset probe swept too short
----------------------------

The chain bench finds the input-referred offset by forcing a current into the first node and sweeping it until the
output crosses mid-rail. The first sweep stopped at 0.99 of the averaged pair current, which can be less than the
generator's own current, so some samples never crossed and the run failed. The sweep now runs to three times that
current.

A comparison in a control line became a file
--------------------------------------------

In a `let` line of an ngspice control block, `>` is read as output redirection, so the bit was silently written to a
file named after the right-hand side. The decks use `gt`, `lt` and `ne`.

Vectors do not cross analyses
-----------------------------

Each analysis opens a new plot, and a vector made in one is not visible from the next, so the chain bench carries
its figures from the corner's operating point to the nominal one as `set` variables.

Local reruns of a sample draw other mismatch
--------------------------------------------

Rerunning a sample's `run.sp` with plain ngspice gave a different mismatch draw from the sign-off run, even with the
same seed option, so a sample can only be debugged through `signoff sim`.
