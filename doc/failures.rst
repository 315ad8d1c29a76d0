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
same seed option. The sign-off runs ngspice in its "hsa" compatibility mode. With `set ngbehavior=hsa` in a
`.spiceinit` beside the deck, a local rerun of a read bench sample gave the same 18 errors as the sign-off run, and
sizing/kit.py now sets the same mode for the table decks.

Header driver model out of range at ss
--------------------------------------

A pfet_01v8_hvt of 0.42/0.5 um as the driver's pull-up failed the simulator's parameter check at ss_1v40_0c
(negative Dsub and Pclm in that bin). The pull-up is now 1 um long, which also keeps it off when EN is 0.35 V below
VDD.

Operating point of many chains fell back silently
-------------------------------------------------

Comparing 16 chains with one bk_load in a single operating point at gmin = 1e-15 failed every stepping method and
fell back silently to a transient operating point, whose pair currents were about 200 times too high. The
comparison now runs a 20 ms transient, and sizing/kit.py rejects any log in which the operating point fell back.

The load stand-in tracked a different model bin
-----------------------------------------------

With a narrow stand-in pair (lvt 1/0.15 um), a device 80 times as wide leaked 3 to 4.4 times the current of the
cells it stood for, because narrow and wide devices sit in different model bins. On the cell's own 3 um NMOS the
80-fold device tracks within 0.94 to 1.4 over the corners, so bk_load keeps the plain width multiple of the real
cell, and must be rechecked (`python3 -m sizing.size_header --load`) whenever the cell changes.

VDDA does not fall to ground in sleep
-------------------------------------

The sleep bench shows VDDA floating at 0.3 to 0.56 V, held up by n-well junction leakage against cells whose PMOS
are cut off by body bias. The header sizing therefore bounds the legs' leakage at their full drain voltage. The
floating rail later proved to slow the wake-up, and VDDA is now clamped to ground in sleep (see below).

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

The first-node capacitor sets where the chain starts
----------------------------------------------------

At wake the generator PMOS and the first-stage PMOS share a gate voltage and deliver the same charge, so the
MIM on n0 (returned to VSS) lets n1 run 300 to 450 mV past its switching point to the rail, and the later stages
start on alternate rails. About a third of the cells at ss_1v40_0c then need 10 to 40 ms to bring n1 back. Returning
the MIM to VDDA reverses the error and halves the slow cells, but leaves two full output falls against the NMOS
leak. Removing the MIM starts the chain near balance and cuts the slow cells to about 7%, but gives up the
bitline shield. None of these meets 10 ms, and the cell keeps the MIM returned to VSS.

Superseded: the cell no longer has a MIM. n1, n2 and n3 carry dummy gates so that every chain node sees the same
load (DR-17, the fourth attempt in doc/wake_up.rst).

Lower stage gain gave no faster wake-up
---------------------------------------

NMOS lengths of 0.15, 0.25 and 0.35 um left 14 to 17 of 48 cells over 10 ms at ss_1v40_0c, the same as 0.5 um.
The stage still starts on a rail, and the shorter device leaks no more current per femtofarad of its node. The
NMOS stays at 0.5 um.

The VDDA ramp does not set the wake-up
--------------------------------------

Ramp times of 1 us, 10 us, 100 us and 1 ms gave the same slowest cells within a few percent, because the charge
imbalance between n0 and n1 does not depend on how fast it is delivered. The header needs no change for wake-up.

The array load stand-in lagged the cell
---------------------------------------

When the cell went to four 3 um NMOS fingers and a 0.6 um PMOS, bk_load kept an NMOS of 240 um and a PMOS
0.7 um long, which stood for a quarter of the cells' NMOS width. It is now 960 um and 0.6 um, with the cells'
junctions scaled the same way. The load check's 20 ms transient then fell back at its own
operating point, which sizing/kit.py rejects, so it now starts from zero (uic). bk_load carries 1.13 times the
current of 16 cells at tt_1v80_27c and 0.95 times at ff_1v95_70c.

The latch inputs kicked REF sixteen times as hard as a bitline
----------------------------------------------------------------

When SAE fires, the input pair of every sense latch couples charge into the line on its gate. A bitline carries
one latch input and REF carries sixteen, on about 40 fF, so REF dropped by up to 0.7 V while each bitline dropped
by one kick, and 1 to 9 of 320 reads of a 1 came out as 0 at tt_1v80_27c. A minimum input pair removed the kick but
the latch offset then failed. REF is now built as sixteen bitlines in one: a MIM capacitor makes up the wire and
port junctions that it lacks, sixteen precharge devices restore it, and eight copies of bk_port discharge it, so
it falls at half the rate of a bitline read as 1 and takes the same kick in volts. At tt_1v80_27c the bitline read
as 0 now moves 85 mV and REF 82 mV as SAE rises, and the margins for a 0 and a 1 are 187 mV and 217 mV.

Superseded: REF no longer has a MIM or sixteen precharge devices. Its extra capacitance is 336 fF of dummy bitline
wire, four precharge devices restore it, and each wordline's eight reference ports are one kit device with mult=8.

A long read port lifted the replica bitline above VDDP
------------------------------------------------------

Lengthening the port's WL device to 3 um halves the bitline slope, but its channel charge is drawn from the
bitline as the wordline rises. A bitline read as 1 rises about 80 mV, and the replica bitline, with several active
ports on one line, rose 300 to 500 mV above VDDP and fell 0.4 to 0.5 V below ground when the wordline dropped.
DONE then came about 1 ns after the wordline, and a bitline read as 1 had fallen 0.45 V by SAE. Eight replica
ports and a detector that trips higher brought DONE to 0.8 ns after the wordline. The recovery from the lift is
set by the port itself (its charge over its current), so more replica ports cannot remove it.

A weak detector pull-down skipped reads at ss_1v40_0c
-----------------------------------------------------

To raise the DONE detector's trip, its NMOS was lengthened to 0.5 um. At ss_1v40_0c it then pulled DONE down so
slowly after the replica was precharged that the read flop was still held in reset when the precharge window
closed, the wordline never rose, and 100 of 320 reads failed in each of two samples. The NMOS is back at 0.15 um
and the trip is raised by a wider PMOS alone. With no mismatch the read bench then read every bit at
ss_1v40_0c.

REF tracks the bitlines poorly across the capacitor corners
-----------------------------------------------------------

About 385 fF of REF's 435 fF is the MIM capacitor, while a bitline's load is mostly its estimated wire and port
junctions. At ss_1v40_0c the kit's high capacitor corner raises the MIM by about 11%, REF falls at 0.42 of a
bitline's rate in place of 0.46 at tt_1v80_27c and 0.49 at fs_1v40_70c, and the margins for a 0 and a 1 are
167 mV and 231 mV (ratio 0.73). Adding a ninth REF port would fix ss_1v40_0c but push fs_1v40_70c past 1.25. The
extra capacitance has to track the bitline itself, for example as dummy bitline wire, and this is still open.

Superseded: the extra capacitance is now dummy bitline wire, as proposed here.

Sense latch misread a 180 mV margin
-----------------------------------

With mismatch, the read bench misread one column in every read of a 0 (18 and 20 errors in two of three samples at
tt_1v80_27c), although BL stood 180 mV above REF when SAE fired. The latch's 1/0.15 um tail switched the input pair
hard on from gates near VDDP, both of its drains collapsed within about 100 ps, and the cross-coupled pair's own
mismatch then made the decision. The tail is now 0.42/1 um, which holds the input pair near threshold long enough
to build the difference, and the cross-coupled devices are 0.5 um long. The failing sample reads every bit right.

Superseded: the tail is now 0.42/0.5 um and the cross-coupled NMOS 0.84/0.3 um (spice/bk_sense.spice).

Wake-up from a floating array rail
----------------------------------

The first wake bench runs on the whole read path took 14.1 and 25.1 ms at tt_1v80_27c, against 1.5 to 4.5 ms for
the same cell on the settle bench. In sleep the header left VDDA floating at about 0.4 V on n-well leakage, so the
chains sat in a low-supply state and many cells woke with their first stage on the wrong rail. The header now
clamps VDDA to ground through a small NMOS while EN is low, and the same two samples wake in 5.7 and 7.5 ms.

A 20 ps output step capped the time step
----------------------------------------

The first read bench gave its transient a 20 ps step, which ngspice also takes as the largest internal step, and a
run took 7 minutes. A 0.1 ns step brought it to about 2 minutes with the same figures.

Timing flops woke with the wordline enabled
-------------------------------------------

At power-up the read flop of bk_timing sometimes started set, so the first cycle raised a wordline without a
precharge. The read bench runs one idle cycle with RE low before its 20 reads. The macro and wake benches start
from the sleep state and wait for the cells before their first read.

Q read at the wrong times after linearize
-----------------------------------------

`linearize` resamples at its own step rather than the transient's, so indices taken from the transient's step
read Q at the wrong times. The read bench now takes the index from the linearized time vector.

The sleep bench ran out of memory
---------------------------------

In the sign-off run the tt_1v80_27c run of the sleep bench grew to 4.5 GB and was killed by the kernel while seven
other runs shared the machine. A rerun alone reached 5 GB before its first time point. Every kit device instance
carries its own copy of the binned models, and the bench held all 256 cells, about 8,000 devices. It did not
depend on the corner: the other corners were simply luckier with their neighbours. The sleep bench now holds one
row of cells, read ports and bk_load stand-ins that carry the junction areas of the cells left out, and a run
takes about 1.5 minutes in under 1.5 GB (0.0045 nA at tt_1v80_27c, 0.30 nA at ff_1v95_70c).

A wordline coupled into the next cell's first node
--------------------------------------------------

In the first drawing of the tile, the wordline's li drop to the port device sat about 2.4 um from the next cell's
n0 wiring and coupled 11.7 aF into it, over the 10 aF limit, while cells with no left neighbour read 1.4 aF. A VSS
li line under the VSS strap, between the port and the next cell, shields it, and the worst coupling to n0 or n1 is
now 1.33 aF.

Drawn wordlines carry three times the estimate
----------------------------------------------

The schematic benches load each wordline with 21 fF of wire, but the first drawing gave 22 fF over four cells, about
89 fF over 16, because the cell is 18.6 um wide and the line ran 0.2 um from the VNW rail and the next row's VSS
rail. A 0.2 um line with 0.45 and 0.7 um gaps gives 15 fF over four cells. A met3 wordline gave only 14.4 fF,
because the met1 fringe to the substrate and the port's wordline drop dominate. The bitline estimate of 21 fF
agrees with the drawn 20 fF. The chain nodes carry 1.7 to 1.9 fF of drawn wire against the 0.6 fF estimate.

The time step misread the first cut at sf_1v95_0c
-------------------------------------------------

The first cut latched one wrong bit at sf_1v95_0c, sample 2, in the macro bench. Rerun on the first-cut circuit
with ngspice's own step (up to 3.8 ns in the read window) it gave 9 wrong bits, although every read cell's output
at its read equalled its DC value. With a breakpoint every 0.1 ns the same run gave none. The macro and wake
benches now hold the step in the read windows with a breakpoint train, and the wake bench's reads, which had run
at ngspice's own step and read 0 on every bit at tt_1v80_27c, got the same train.

The operating point skipped its stepping methods
------------------------------------------------

Once the macro and wake benches stopped calling `reset` (EN is now switched for the operating point by a series
source and `alter`, so the netlist is parsed once), `optran 0 0 0` sent every operating point straight to the
300 ms pseudo-transient. The decks use `optran 0 1 1`, so gmin and source stepping come first and the
pseudo-transient is the last resort.

Pauses fell before the read
---------------------------

`stop when time > $&pause` passes the time through a substitution that keeps six digits, so a pause meant for
20.00004 ms came before the read, the early stop judged the previous read and the last capture was cut. The wake
bench pauses a round 100 ns after each read starts.

Plain reruns drew other mismatch and parsed slowly
--------------------------------------------------

Without the sign-off's start-up file (`set ngbehavior=hsa`), plain ngspice reruns drew another mismatch (18 of 31
cell bits differed at sf_1v95_0c, sample 2) and took 210 s rather than 21 s to expand the netlist. Local reruns
now point `SPICE_USERINIT_DIR` at the sign-off's `.spiceinit`, and need `set ng_nomodcheck` for the delay cell's
hvt PMOS at ss_1v40_0c.

A wake run without mismatch never ends right
--------------------------------------------

With no mismatch every chain sits at mid-rail, so no row ever comes right and one run cost 14.5 minutes. The wake
and macro rows only make sense with samples.

Breakpoints on the address edges
--------------------------------

A 0.05 ns breakpoint grid that landed on the address edges stopped ngspice with "timestep too small", and
overlapping windows gave time points that did not increase. The read bench's grid is a sorted set, offset by half
a step from every edge.

A latch with grounded input sources decided alone
-------------------------------------------------

An NMOS-input latch with its sources on ground removes the SAE kick into REF, but its input devices sat in deep
triode and held their drains at 0 V, so the cross-coupled pair decided alone and every column read 0. The sense
latch went back to the StrongARM form with REF built as 16 bitlines in one.

REF on the replica wordline
---------------------------

With REF's ports on the replica wordline, REF's rate depended on WLR against the addressed wordline near
threshold, and a wordline's load depends on its row's data, so 9 fF more or less on WLR flipped every bit. REF's
ports now sit on every wordline (eight a row), so REF sees the addressed wordline's own rise.

A light replica turned DONE into a threshold detector
-----------------------------------------------------

A replica bitline with about 12 fF made DONE a threshold detector on WLR. A 1.5 um WLR driver misread and a 3 um
one gave a 1.2 V swing. The replica bitline carries a bitline's load again.

The RE flop raced the delay cell
--------------------------------

At ss_1v40_0c the RE flop's clock-to-Q took as long as the delay cell, so the first read after RE rose was
skipped (6 errors). RE goes straight into the WLE flop, which the delayed clock clocks. RE only changes on the
falling CLK, so the delay costs no setup.

The replica predecode line was lighter
--------------------------------------

The replica's predecode line drove one select input against four on the row lines, so WLR led the wordline and
REF ran ahead. Three dummy select inputs balance it.

Stimulus branches near abstol
-----------------------------

A stimulus source that drove only a gate carried a branch current near abstol (1e-17 A), and one mismatch sample
stopped with "timestep too small" on it. A 100 kohm resistor on every stimulus node cured it.

A wider select PMOS doubled the swing
-------------------------------------

Widening the row select PMOS to 0.84 um at the same W/L, to cut its mismatch, moved the nominal bitline swing to
0.52 V, and it was reverted.

The replica wordline was matched to the estimate
------------------------------------------------

The replica wordline's driver had been weakened until WLR rose like a wordline with 21 fF of estimated wire. The
drawn wordline carries about 60 fF, so on the extracted tile and then on every bench with the new estimate the
wordlines reached only 0.55 V when DONE fired, the bitlines moved about 70 mV, mostly from the SAE kick, and 38
to 54 bits misread at tt_1v80_27c. WLR now carries a wordline's load (24 port gates and the same 60 fF wire) and
is driven by the same driver cell, so it follows the drawn wordline by construction.

The sense latch leaned towards its last result
----------------------------------------------

With mismatch the read bench read a 0 as a 1 after a 1 (and later a 1 as a 0 after a 0) although BL and REF were
125 to 145 mV apart at SAE. Holding the precharge until a replica latch had resolved did not remove it, nor did
equalizing the latch's inner nodes. The waveforms showed obl and oref falling together to about 1.0 V before they
split, while the PMOS inputs of the hold latch, whose gates sat on obl and oref, turned on at about 1.1 V. The
side whose output had to change took Miller charge, so the latch leaned towards its previous result. Inverters
between the latch and a NOR hold latch removed every error that depended on the previous read at tt_1v80_27c.

The wordline driver is too weak at ss_1v40_0c
---------------------------------------------

With a 60 fF wordline, the driver's 0.42/0.5 um select PMOS in series with the DONE PMOS raised the wordline at
about 50 mV/ns at 1.4 V. The ports only turned on some 14 ns after the edge, DONE came after the next rising
CLK, and two samples misread 40 and 69 bits. A minimum-length select PMOS alone brought the nominal read to
13.6 ns, but with mismatch the wordline was still near 0.9 V when DONE fired. The ports were then close to
threshold, so their currents spread widely between columns, the lowest bitline reached 0.8 V down in one column
while another kept 71 mV of margin, and 1 to 4 bits misread in each sample. Both driver PMOS are now 0.84/0.15
um. The wordline is well above threshold before the bitlines have moved, and the read bench reads every bit at
ss_1v40_0c in 9.0 to 9.2 ns on the samples that failed before.

Eight replica ports left too little margin at ss_1v40_0c
--------------------------------------------------------

Eight replica ports cut the swing to about 0.2 V and the read current to 56.8 uA at tt_1v80_27c, but the margins
at ss_1v40_0c fell to about 100 mV without mismatch, and the samples misread 6 to 16 bits. Six ports are kept.

A smaller sense latch doubled its offset at ss_1v40_0c
------------------------------------------------------

A minimum tail (0.42/0.15 um), a minimum cross-coupled pair and a 0.42 um input pair together saved about 5 uA
of read current. A testbench of 32 latches over five mismatch seeds at ss_1v40_0c, with BL 20 and 40 mV from
REF, then missed 47 and 27 of 160 decisions, against 26 and 4 for the latch as drawn, so the offset sigma rose
from about 20 mV to about 40 mV. The same test at tt_1v80_27c missed none at 20 mV. Neither a longer tail, a
longer cross-coupled pair nor releasing the reset devices before SAE changed the ss figure, and a doubled input
pair only brought it to about 15 mV, so the latch stays as drawn and the margin comes from the swing.

The read current is still over 60 uA
------------------------------------

These attempts were each measured with the power bench at tt_1v80_27c without mismatch:

==========================================================================  ===========
Read path                                                                   iread_ua
==========================================================================  ===========
previous round: slow wordline driver, four replica ports                    59.9
minimum-length select PMOS                                                  62.9
and six replica ports                                                       60.8
and RA latches that close with WLE in place of flops, no settle delay       58.0
and 30 fF of wire on PCH_B and SAE (their drawn length across the columns)  58.2
and eight replica ports                                                     56.8
and a minimum sense latch                                                   54.9
and a 0.42 um latch input pair                                              51.9
replica wordline at half load with a half-strength driver                   no gain
six replica ports, latch as drawn, 0.84 um driver PMOS (kept)               64.7
==========================================================================  ===========

Everything below 60 uA misread at ss_1v40_0c with mismatch (above), so the kept read path trades the read
current for margin. The next step is less switched capacitance in the sense latches and on SAE with the offset
held, for example a preamplifier shared by the latch inputs, or a wordline that stops short of the rail at the
fast corners.

Resumes thinned the wake bench's breakpoints
--------------------------------------------

The wake bench pauses after each read and resumes. On every resume ngspice resets its breakpoint merging distance
to 5e-5 of the largest step, 0.5 ns with the 10 us wake step, so every read after the first ran with its 0.2 ns
train thinned, the 100 ps clock edges merged, and steps up to 1.9 ns inside a read window. `.option minbreak=1e-15`
keeps every breakpoint, and a 1 ns train around each read now gives the same taken rows as a 0.5 ns one.

Tile benches probed hierarchical names
--------------------------------------

Both tile benches probed the extracted cells as xtile.xcell_R_C.nK, while the flat extraction names those nets
xcell_R_C_nK, so every run stopped at its level check with no figure. The benches now use the flat names.


A chain output rang in the macro bench's wake
---------------------------------------------

At tt_1v80_27c sample 4 the macro bench latched the cell of row 0, column 15 as 1 against a DC-resolved 0. Its
output had fallen to -0.27 V during the wake, which no device can pull it to, and jumped to 2.35 V when the step
shrank from 100 us to the read window's 0.5 ns. This was the trapezoidal rule on a picoamp node with long steps:
the same sample with Gear integration, or with 10 us steps, follows the cell to 2.5 mV and reads 0. The macro and
wake benches use Gear integration. The earlier macro runs' single wrong bits at tt_1v80_27c had no unsettled cell
to explain them either, and were probably the same effect.

The read sequencer held itself with the precharge off
-----------------------------------------------------

At ss_1v40_0c two mismatch samples misread 10 to 27 bits in the first reads of the read bench, with one bitline
1.3 V down. The operating point had the precharge off, REF and the bitlines discharged, the replica bitline
floating at 0.71 V and DONE at 0.56 V, which the precharge gate took as high while SAE, two inverters on, stayed
low, so the replica latch never decided and nothing ended the state. The hold term of the precharge gate now
takes DONE and SAE (an a41o), and WLE is reset from SAE, so a DONE between the rails can no longer hold the
precharge off. The loop still has an unstable operating point with the replica latch balanced, which the
operating point found in sample 3 even with a nodeset, so the read, power and tile read benches start the
sequencer from the state every read ends in with an initial condition.

A narrow cross-coupled pair read 0s as 1s at fs_1v40_70c
---------------------------------------------------------

The clean-clone CI run of commit 6f3f7fb latched stand-in 0s as 1s at fs_1v40_70c: row 4 of column 2 in sample 2,
rows 2 and 8 of column 14 in sample 3. With BL and REF probed, BL stood 126 mV above REF when SAE rose, yet both
latch outputs fell together and the REF side won. The latch's cross-coupled NMOS, 0.42/0.3 um, differed by 82 mV in
threshold (ngspice's `show` at the operating point, where the equalizer holds both sources alike), so the side that
reads a 0 was the weak one. With the wake wait at 80 ms the same latch misread row 2 at ss_1v40_0c as well. The
read bench had read every bit at fs_1v40_70c; its netlist differs, so its draws fall on other devices. The NMOS
pair is now 0.84/0.3 um. The same three samples rerun with it, with every other mismatch draw unchanged, read every
bit, and in the clean-clone CI run of commit db3d862 the macro bench read every bit at every corner and sample. It
added about 2 uA of read current. sizing/latch_offset.py, sixteen latches over eight seeds with BL and REF
floating, gave at fs_1v40_70c 4 wrong decisions of 256 at 80 mV of margin before and none after. The same study, on
the latch as it was before, shows a systematic lean towards 0 of 20 to 50 mV without mismatch (a 1 read with BL 20
mV below REF is read as 0 at tt_1v80_27c), which the read margins of about 100 mV and more cover, and which is not
yet explained.

ngspice's bypass froze the slow wake
------------------------------------

The bypass option, which lets ngspice skip a device whose terminal voltages have hardly moved, cut a macro run at
tt_1v80_27c sample 1 from 479 to 292 s with the same latched bits, also with the read window's step limit
halved. At ss_1v40_0c it left every cell of sample 3 on the wrong rail after the 80 ms wake, where the same
sample without it had none, and a wake run at ss_1v40_0c without mismatch stopped at its first read, which the
run without bypass did not. The slow chain nodes are what bypass is allowed to skip, and the cause was not taken
further: no bench uses bypass.

The controller under d_cosim slowed the macro bench without bound
-----------------------------------------------------------------

The plan runs the read controller inside the macro bench's transient through ngspice's d_cosim code model with
Icarus, with dac_bridge models driving the kit buffers on VDDD and adc_bridge models taking CLK and Q. Two things
went wrong with ngspice 45 on this deck.

The Icarus simulation inside d_cosim can run one analysis only: a second one (the operating point after the
transient, or the transient after it) prints "This VVP simulation has already run and can not be reused" and
"mismatched XSPICE/co-simulator input counts", which the sign-off rightly counts as a failed run.

The transient itself also slowed down. The wake part of the deck (the cells settling at tt_1v80_27c) took 5,651
Newton iterations for 256 time points up to 2.4 ms with the controller present, against about 6 a point without
it, and a run to 80 ms had not finished after 5 minutes. We got the same with a Verilog module whose outputs never
change, with the q bridges replaced by constants, with `xtrtol` at 7 or left at 1 and with the instance's `delay`
at 1 ps. Declaring the instance reversible (`irreversible=0`) removed the slowdown but stopped the Icarus
simulation from advancing at all, and `irreversible=2` behaved like 1. Without the dac_bridge outputs the wake
took about 6.5 iterations a point.

We therefore run the controller's RTL in Icarus on its own, before the analog run, with the same clock schedule
(bench/ctrl_stimulus.sv), and write its clk, en, re and ra as PWL sources at the corner's vddd. The macro bench
drives the kit buffers with them and takes Q with kit flops on VDDD, as before. Since the controller's outputs do
not depend on q, this drives the macro exactly as the controller would, but the controller's own q flops and its
vote are not in the transistor-level run. They are covered by the controller bench, and the closed loop is listed
as open.

Sense latch and sequencer history
---------------------------------

These notes stood in the netlists' comments until the comments were made to describe the circuit as it is.

- Cross-coupled NMOS at 0.42 um: one latch's pair differed by 82 mV in threshold and read a 0 with 126 mV of margin
  as a 1 at fs_1v40_70c and ss_1v40_0c. At twice the area, 256 decisions with 80 mV of margin at fs_1v40_70c went
  wrong none of the time, against 4 (sizing/latch_offset.py).
- Latch reset: the side that fell in the last read started the next one lower, so the latch leaned towards its
  last decision and read 0s after 1s as 1s. Both sides are now reset to VDDP, and the inputs are joined, in every
  precharge.
- Hold latch: it took obl and oref on its gates, its inputs turned on while obl and oref were still falling
  together, and the side whose output had to change saw its Miller charge, so a 0 after a 1 read as a 1. It now
  takes the inverted outputs.
- Replica latch in bk_timing: returning the precharge while the latches were still deciding pulled the bitlines
  and REF apart through the precharge gates and turned 0s into 1s. The precharge now waits for the replica latch.
- Precharge hold: an operating point with the precharge off, the replica bitline floating at 0.71 V and DONE at
  0.56 V held itself at ss_1v40_0c, because the gate took that DONE as high while SAE stayed low and the replica
  latch never decided. The read, power and tile_read benches start the sequencer from the state that every read
  ends in, by an initial condition.

Bench run time
--------------

- The power bench on KLU stopped one tt_1v80_27c sample with its time step too small (at 0.25 ps under the
  sign-off, at 28.9 ns on a sense latch node when rerun by hand), so it stays on the default solver. Before its
  idle rows were folded, both ss_1v40_0c samples stopped at 4.05 ns on the clock source's branch.
- The read bench counted a 0 resting 0.3 to 0.5 mV below ground as an error at ss_1v40_0c (1 and 8 errors). Only a
  failed measurement, which reads -1, is counted now.
- Gating CLK and RE in the wake bench with behavioural sources made its awake operating point fail every stepping
  method. Altering the PULSE sources between a stop and a resume works. A PULSE source schedules its next corner
  only when the run lands on the current one, so altering its delay mid-run loses its breakpoints, and the wake
  bench's step train still runs in slots with no read.
- ngspice's bypass option gave 2 read errors on the read bench at tt_1v80_27c with no mismatch (66 s against
  75 s), as well as freezing the slow wake, so no bench uses it. In the macro bench, a stop and resume at the end
  of the wake, where bypass could have been switched on for the reads alone, stopped with too many iterations
  without convergence even with bypass left off.
- The macro bench, run outside CI on copies of the run folders of the clean-clone CI run of commit b20fda4, one
  run a core with eight at once (Newton iterations of the transient, then latched bits against DC-resolved):

  ==================================================  =====================  ===============================
  wake step, read trains                              iterations             wrong bits
  ==================================================  =====================  ===============================
  100 us; five trains of 0.5 ns, to 9.5 ns (before)   19,107 tt s1; 19,176   0; 1 at tt s6 (the near-balanced
                                                      tt s6; 19,202 to       cell); 0 at ss
                                                      19,631 ss s1 to s3
  1 ms; the same trains                               17,831 tt s1; 18,010   0 (tt s1, s6, ss s1)
                                                      tt s6; 17,974 ss s1
  1 ms; no trains                                     15,294 tt s1; 18,333   0 at tt; 2 stand-in bits at ss s1
                                                      ss s1
  1 ms; three trains of 1 ns, to 11 ns (before)       16,045 tt s1; 15,643   0 at tt s1, s6, ss s1 to s3,
                                                      tt s6; 16,976 to       fs s1, sf s1, ff s1
                                                      17,565 ss; 15,341 fs
  1 ms; two trains of 1.5 ns, to 10.5 ns              16,690 tt s1; 16,421   0 (tt s1, ss s1, s2)
                                                      to 16,507 ss
  1 ms; 1 ns trains; trtol 14 in place of 7           13,640 to 13,718 tt;   10 at ss s1; 0 at tt s1, s6,
                                                      15,261 to 15,337 ss    ss s2, s3, fs s1
  1 ms; the 1 ns trains from the first read, not a    15,684 tt s1; 15,815   0 (tt s1, s2, ss s1 to s3)
  cycle before it, and the run ending 8 ns after the  tt s2; 16,675 to
  edge that takes row 15, not 25 ns (kept)            17,096 ss
  ==================================================  =====================  ===============================

  The last row was run by `signoff sim` on the sources of this change, outside CI: 2.2% fewer iterations at tt
  s1. Its VDDA drop is 0.030 to 0.051 mV, against 0.117 to 0.121 mV at
  tt s1 and s2 with the run 17 ns longer: the largest drop came after the last read.

  With the kept trains the VDDA drop equalled that of the CI run at every run above (0.086 to 0.241 mV); with
  trtol 14 it moved by up to 0.008 mV. itl4 at 6 or 25 changed no iteration
  count, so no time point had reached the iteration limit. The wake alone (to the first 50 MHz cycle) took 2,078
  of the 16,045 iterations at tt s1; each read cycle takes about 140 time points and 5.5 s. That the read at
  ss_1v40_0c sample 1 latches two to ten stand-in bits wrong when only the integration is made coarser says its
  margin there is thin against the bench's numerical error; it belongs with read_margin_ratio (DR-4).
- Replacing the macro bench's 16 kit flops by inverter loads on Q, to take 384 devices out of every time point,
  made a six-cycle run slower, not faster (over 120 s against 46 s at tt s1). The cause is KLU: with the flops
  replaced by 1.8 fF on each Q, or by one kit gate on each Q, or with the flops' D inputs tied low, the wake from
  1.5 to 2.5 ms took about 56 Newton iterations a time point in place of 5, on the same node voltages as with the
  flops; Sparse 1.3 (`.option sparse`) took 969 iterations to 2.5 ms against 6,345 on KLU, and KLU with pivrel
  0.1 took 923. Over the whole run, though, KLU with pivrel 0.1 and no flops took 17,738 iterations against
  16,045, and about 8% less CPU than the bench as it stands when the two ran side by side, while Sparse took
  twice as long. The flops stay: they are what DR-22 asks the bench to compare, and 8% of one bench does not pay
  for an unexplained solver setting.
- Each macro run holds about 1.5 GB (tt s1 to 1 ms, maximum resident size): the kit's FET subcircuits carry 48
  binned models each, with parameters that depend on the instance, so every instance has its own copies, and
  a time point's device evaluation is bound by memory. The same macro run (tt s1, each copy on a core of its own)
  took 104 s of CPU beside one other ngspice run and 132 s beside two. That is the likeliest cause, not proven, of
  the same work taking 10.2, 13.4 and 11.8 times the reference run in three two-core CI runs (README, Simulation
  time), since the reference runs alone on one core.
- The read bench holds its step with breakpoints every 0.2 ns through the first 10 ns of the reads that are not
  timed and every 0.1 ns in the two that are. At 0.5 ns in the untimed reads (outside CI, `signoff sim` at
  ss_1v40_0c and fs_1v40_70c, samples 1 and 2) it took 16 to 20% fewer Newton iterations, but read_ns moved by up
  to 0.09 ns (13.09 to 13.00 ns at ss_1v40_0c sample 2), restore_ns, which is taken in the read before the timed
  one, by up to 0.10 ns, and the lowest bitline by up to 9 mV (340 to 331 mV at fs_1v40_70c sample 1). The step
  stays at 0.2 ns.
- The chain bench's bisection and sweep at 1.8 V and 27 C cost about 45% of its run (20 runs at ss_1v40_0c took
  9.7 s without them against 17.6 s, with the same bits and corner offsets), but they give the offset shift that
  DR-13 is checked by, so they stay.
- The controller testbench's widest gap, 16.7 million idle cycles, took about 55 of its 70 s in Icarus. It runs
  alone in Verilator now (10 s, and 9.5 s to build), and every other case stays in Icarus for its four-state
  values.

Controller testbench
--------------------

- Icarus' `$isunknown` on a concatenation of two outputs returned true for 0 and 0 and counted millions of false
  unknowns. The reset test compares a reduction XOR with x instead.
- Waiting on a queue's size inside an automatic task stopped Icarus with an internal error. The testbench waits
  on a plain counter.
- Numbering cycles by rounding the time put every falling edge a cycle late, so every read looked a cycle off.
  Integer division of the time fixed it.
- Polling every clock edge made the widest-gap case take 113 s. Waiting on a read counter brought it to about
  60 s.
- The flow's slow corner was first ss_100C_1v60. At 1.60 V the cells are slower at -40 C (3.65 against 3.84 ns of
  setup slack), so the slow corner is ss_n40C_1v60.

Model under a fault
-------------------

Measuring each stage with only its input held made the model stop under a slip that feeds one stage into another,
because the measured stage was clamped or lost its crossing, and the sign-off counts a crash as no catch. Every
chain node is now held during the measurement sweeps.

A near-balanced cell was still between the rails after 80 ms
------------------------------------------------------------

On the mismatch draw that came with the folded devices, the macro bench at tt_1v80_27c sample 6 read the cell of
row 14, column 15 as 0 against a DC-resolved 1. Its output stood at 0.315 V when its row was read 80 ms after EN,
and its first four stages all sit between the rails at the operating point (n0 1.37885, n1 1.39995, n2 1.37039,
n3 1.36913, n4 1.7806 V), so the chain's input-referred offset is a fraction of a microvolt. n1 was still 12 uV
from its operating point at 80 ms and moved by under 10 uV in the last 40 ms, and a rerun with reltol 1e-4 gave
the same trajectory. The model's noise estimate at the input is about 90 uV, so such a cell's bit is set by noise
in silicon. An operating point of the same sample at reltol 1e-5, outside CI, failed gmin and source stepping, and
its pseudo-transient had not finished after 30 CPU minutes; one at reltol 1e-4 had not finished after 5 minutes.

Then, outside CI on the run folder of the clean-clone CI run of commit b20fda4, a transient of 600 ms started from
the operating point, with the macro awake and its clock still, held that cell's n1 within 6 uV of the operating
point and n4 at 1.757 to 1.766 V: the operating point is a resting state of the circuit at the bench's tolerances,
and it was the wake's transient that had not reached it. The wake had run at ngspice's longest step of 100 us, the
bench's printing step, some 800 steps to 80 ms. With a 1 ms printing step, which allows 1 ms steps, the same wake
took 373 steps and the cell's n4 stood at 1.762 V from 40 ms on, the 1.76 V of the transient from the operating
point, and the cell read 1 (macro bench with the 1 ms step and the 1 ns read trains, same run folder). That is the
step that the bench now uses (Bench run time). What made the shorter steps stop short is not known; the finding
only says that the DC-resolved bit of a cell balanced this finely depends on how the wake is integrated, and the
same can happen again on another draw.

A weak wordline driver left a 1 read as 0 at ss_1v40_0c
--------------------------------------------------------

The wake bench's sample 6 at ss_1v40_0c (13 samples, commit fe69a8c) read row 15, column 2 as 0 on every read
although its cell stood at 1.40 V. The row's wordline peaked at 0.93 V when DONE ended it, against 1.02 V on the
replica wordline, because its driver was weaker by mismatch than the replica's, and the replica timing could not
see it. REF had fallen only 77 mV and the bitline stood 44 mV below it. The read port runs near threshold there,
so every bitline swing of a row scales with its wordline's peak, and the ports' own mismatch spreads the 1s of a
row further (in one row, 110 to 212 mV of fall against 94 mV on REF).

The read_array bench reads all 16 rows of an array of 256 read ports back to back and found the same fault: with
the replica wordline, sample 12 of 12 at ss_1v40_0c misread 2 bits, and the smallest margin of a 1 per sample
was 17 to 90 mV (REF drops of 94 to 174 mV between rows of one sample). At tt_1v40_0c it misread one bit, with 21
to 84 mV for the 1s. Variants measured on it at ss_1v40_0c,
12 samples unless noted, with `signoff sim` on commit fe69a8c with each change:

==============================================================  ===============  ===============  ==============
Read path                                                       smallest 1 (mV)  smallest 0 (mV)  misread bits
==============================================================  ===============  ===============  ==============
replica wordline, REF at half (as it was)                       17 to 90         103 to 177       2 in sample 12
port WL device 1 um long                                        43 to 112        89 to 151        none
replica ports on every wordline, REF at half                    113 to 156       241 to 261       none (10 samples)
and REF at 3/8 of a 1, three replica precharge devices (kept)   158 to 220       182 to 200       none
==============================================================  ===============  ===============  ==============

The kept read path gave 159 to 211 mV for the 1s and 174 to 188 mV for the 0s at tt_1v40_0c. Replica ports on
every wordline make DONE wait for the addressed wordline itself, which removed the spread between
rows (REF drops of 230 to 266 mV within a sample). The longer port cut the spread of the 1s as well but changes
the drawn cell and leaves the rows' spread, so it was not taken. The replica bitline now carries 96 port drains,
falls only about three times as fast as a bitline read as 1 and runs to ground, so the swing grew from about
0.36 to 0.56 V at tt_1v80_27c and the read current rose by about 2 uA. Eight or nine ports a row, a detector
PMOS twice as wide, a DONE pull-down twice as wide and a stronger last detector stage each moved the swing by
under 10%, because most of the fall now comes after the trip, in the detector and the wordline's turn-off. With
REF at half, the 0s had twice the margin of the worst 1, so REF now takes six ports a wordline.

The first run of the read_array bench also latched a held 1 as 0 where SAE fell in a 0.7 ns step at the end of a
read, with the hold latch's output ringing from step to step. Its longest step is now 0.5 ns, which read that
sample right at the same cost.

The tile broke two front-end rules that the sign-off's DRC does not flag
------------------------------------------------------------------------

A KLayout DRC run on commit c77db70, reported in an issue, found the tile breaking psd.5a (8 places) and licon.15
(32 places); Magic's DRC in the sign-off passed it, and of the kit's KLayout decks only sky130A.lydrc, with its
front-end rules turned on, flagged the npc. The substrate tap ran to both sides of each cell with its psdm flush,
so at the tile's ends psdm enclosed the tap by nothing; and the npc over each cell's NMOS gate bar enclosed its two
end contacts by 0.095 um, under the 0.1 um rule. The tap now stops 0.135 um short of each side (half the diffusion
spacing, so neighbouring taps keep it), and the gate bar's npc encloses its contacts by 0.1 um and runs on to the
port's XMG pad npc, which would otherwise stand 0.265 um off, under the 0.27 um npc spacing.
