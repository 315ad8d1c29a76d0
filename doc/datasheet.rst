bobkey datasheet
================

bobkey is a 256-bit chip-identity macro on SKY130. It holds a 16 by 16 array of two-transistor amplifier PUF cells
and reads one row of 16 bits at a time. Each cell is a chain of five sub-threshold pairs: the first sits at its own
switching voltage, and the four behind it amplify the mismatch between their switching voltages and that one to a
rail, so every cell settles to a bit of its own after power-up. A PMOS header cuts the array and the periphery from
the supply between authentications. The read controller bk_ctrl wakes the macro, reads every row five times and
votes each bit.

Every figure on this page comes from the clean-clone CI run of commit 9465c3f on two cores, unless a section names
another run, and the plots were drawn from that run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - macro supply, 1.40 to 1.95 V, always on; the header feeds VDDA (array) and VDDP (periphery) from it
   * - VNW
     - supply
     - cell n-wells, tied to VDD
   * - VSS
     - supply
     - ground
   * - EN
     - in
     - high to wake the macro, low to sleep; on VDDD levels
   * - CLK
     - in
     - read clock, up to 50 MHz; a read starts on the rising edge
   * - RE
     - in
     - read enable, taken on the rising CLK
   * - RA[3:0]
     - in
     - row address, taken on the rising CLK
   * - Q[15:0]
     - out
     - the row read last, on VDDP levels, held until the next read

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 1.40 to 1.95 V
   * - Temperature
     - 0 to 70 C
   * - Controller supply VDDD
     - 1.60 to 1.95 V, between 0.35 V below and 0.55 V above VDD
   * - CLK
     - up to 50 MHz
   * - Wait after EN before the first read
     - 80 ms (the controller's wake_cycles)

Reading a row
-------------

A read takes one CLK cycle. The controller launches RE and RA on the falling edge, the macro takes them on the next
rising edge, and Q is valid before the rising edge after that, where the controller takes it. Reads can follow each
other in every cycle.

::

    CLK     ___/~~~~~\_____/~~~~~\_____/~~~~~\_____
    RE, RA  ====X== row r ====X== row r+1 =X========     launched on the falling edge
    PCH_B   ~~~~\__/~~~~~~~~~~\__/~~~~~~~~~~~~~~~~~~     precharge released for the read
    WL r    ____/~\_________________________________     ends at DONE, which its own replica ports trip
    BL      ~~~~\_/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~     a 1 falls about 0.5 V, REF 3/8 as far
    SAE     _____/~\________________________________     fired by DONE
    Q       ======X==== row r ==========X== row r+1      taken by the controller here ^

Within the cycle the precharge is released and the addressed wordline rises. Its six replica ports discharge the
replica bitline, about three times as fast as a bitline read as 1, which trips DONE. DONE drops the wordlines in
one gate and fires the 16 sense latches, which compare each bitline with REF, a line that falls at 3/8 of the
rate of a 1. A NOR latch holds Q, and the precharge returns once a replica latch on REF has resolved. The read
cycle of the specification runs from the precharge of one read to the latched row of the next: the restore after
the previous read plus the access from CLK to Q.

Read controller
---------------

bk_ctrl (rtl/bk_ctrl.sv) runs on VDDD from the system clock. On start it raises en, waits wake_cycles cycles,
then reads rows 0 to 15 five times each, gap_cycles idle cycles apart, and votes each bit three of five. With raw
high it reads each row once and passes the bits unvoted, which production test uses to find unstable cells. Each
word leaves on id_word with its row on id_row and a one-cycle id_valid. After row 15 it lowers en and pulses done.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk, rst_n
     - in
     - 1
     - clock, asynchronous active-low reset
   * - start
     - in
     - 1
     - read one ID
   * - raw
     - in
     - 1
     - one read a row, unvoted
   * - wake_cycles
     - in
     - 22
     - wait after en, up to 83.9 ms at 50 MHz
   * - gap_cycles
     - in
     - 24
     - idle cycles between the reads of one row, up to 335 ms at 50 MHz
   * - en, re
     - out
     - 1
     - macro enable, read enable
   * - ra
     - out
     - 4
     - row address
   * - q
     - in
     - 16
     - macro row data
   * - id_word
     - out
     - 16
     - voted or raw row
   * - id_row
     - out
     - 4
     - its row
   * - id_valid, busy, done
     - out
     - 1
     - status

Rising edges are counted from the one that takes start (edge 0), with w = wake_cycles and g = gap_cycles.

.. list-table::
   :header-rows: 1

   * - Event
     - Raw
     - Voted
   * - en and busy rise
     - edge 0
     - edge 0
   * - read k of row r is decided (re and ra follow on the falling edge)
     - edge w + 1 + r
     - edge w + 1 + r (4g + 5) + k (g + 1)
   * - id_valid of row r
     - edge w + 3 + r
     - edge w + 7 + 4g + r (4g + 5)
   * - done, en and busy fall
     - edge w + 19
     - edge w + 83 + 64g

Settings. wake_cycles = 4,000,000 (80 ms at 50 MHz) covers the slowest wake measured at ss_1v40_0c, 67.4 ms for a
cell whose stages all rest on the rails at its operating point (doc/wake_up.rst). A cell with a stage between the
rails there is balanced to a fraction of a microvolt, so noise sets its bit in silicon and it can take longer; one
such cell at ss_1v40_0c still stood on its other side at 80 ms. The raw reads of production test find these
cells as unstable. The five
reads of a row only help against noise if they see independent noise samples, so gap_cycles must span about three
noise correlation times of the chain at the slowest corner. The model gives 2.7 to 6.6 ms at tt_1v80_27c (200
samples) and 50.0 to 57.5 ms at ss_1v40_0c (6 samples, `signoff sim signoff/bobkey.toml model --corner ss_1v40_0c
--samples 6`, outside CI, on commit 1692528), so gap_cycles = 9,000,000 (180 ms at 50 MHz) is used. A full voted
ID then takes 64 gaps, about 11.5 s at 50 MHz.

The controller closes timing in the stock OpenROAD flow on sky130hd at 50 MHz with a 5% derate, with 3.63 ns of
setup and 1.10 ns of hold slack at ss_n40C_1v60 and 5.06 ns and 0.16 ns at ff_n40C_1v95, and routes with no
violation.

Results
-------

The table, written by doc/results.py from that run's sign-off folders, holds every row of the specification at
every corner, with its source: the schematic with estimated
wire loads, the extracted 4 by 4 tile, the Python model, the controller's logic benches (Icarus and Verilator) or its routed netlist.
Each cell gives the mean for a yield row (flipped bits, ones, unstable bits, agreement), else the range over the
samples. The margin is the distance from the worst corner to the limit, negative where the limit is missed.

.. include:: results_table.rst

Three rows miss. The read current is 67.9 to 69.8 uA against 60 uA on one row read over and over, and every
smaller read path tried misread at ss_1v40_0c with mismatch (doc/failures.rst). Wake-up misses 10 ms at
ss_1v40_0c on the locked samples, and over the 200-sample set (wake_up_cold, 13 samples) at ss_1v40_0c and
at tt_1v40_0c (typical transistors, 1.40 V, 0 C): there a cell near balance whose stages start on the wrong rails
crawls back with a stage time constant of about 24 ms, and three recorded attempts left the row out of reach
(doc/wake_up.rst). A figure of 19.998 ms is the window's end, reached with no right row. The wake bench reads on a
1 ms grid once every output of its row has crossed to its DC side, so wake_ms falls on that grid. The stretch row
of 4% flipped bits is met. Every one of 24 whole arrays of read ports (read_every_row, 12 samples at ss_1v40_0c
and at tt_1v40_0c) reads every bit, with the smallest margin of a 1 at 158 to 220 mV and of a 0 at 174 to
200 mV per sample.

Model against the transistors
-----------------------------

The model (model/bobkey_model.py) measures every pair's switching voltage and every stage's gain from DC runs of
the sample's own cell, forms the chain's input-referred offset from them, and sets it against the chain's
input-referred noise from `.noise` at the balanced operating point, integrated from 1 Hz to 10 MHz. The noise is
an estimate, since ngspice has no periodic noise analysis. At tt_1v80_27c over the 200 samples:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
     - Transistors
   * - bits equal
     - 200 of 200
     - (the chain's DC-resolved bit)
   * - ones
     - 99 of 200
     - 99 of 200
   * - input-referred offset
     - sigma 16.1 mV, -46.3 to 42.2 mV
     - sigma 15.2 mV, -53.7 to 36.5 mV (chain bench's probe)
   * - noise (estimate)
     - 83 to 124 uV, median 90 uV
     -
   * - stage gain
     - 58.8 to 62.8 (first stage)
     -
   * - chance of one read differing from the majority
     - at most 6e-8
     -
   * - unstable over 1000 reads
     - 0 of 200
     -

The smallest offset among the 200 samples is 0.47 mV, 5.3 times its noise estimate, so no sample is unstable. A
cell whose stages all sit between the rails, like the one of row 14, column 15 in the macro bench's sample 6 at
tt_1v80_27c (doc/failures.rst), has an offset of a fraction of a microvolt and would be unstable, but none is among
these 200 samples.

Supply current
--------------

Reading one row over and over, back to back at 50 MHz, on the pattern that discharges every bitline, at
tt_1v80_27c over three samples, the macro draws 67.9 to 69.8 uA from VDD. The address never steps in that run and
no Q pin toggles. Reads that step the row address, as the controller's do, with the Q pins following the data,
draw more. By block, from each block's own supply branch:

.. list-table::
   :header-rows: 1

   * - Block
     - Current
   * - bk_timing (sequencer and replica latch)
     - 17.5 to 18.0 uA
   * - bk_sense (16 sense latches)
     - 17.6 to 17.7 uA
   * - bk_rowdec (decoder and wordline drivers)
     - 7.5 to 7.8 uA
   * - bk_refcol (reference and replica columns)
     - 13.9 to 14.4 uA
   * - bk_precharge (16 bitlines)
     - 10.7 to 11.6 uA
   * - header and array
     - under 1 uA

In sleep the schematic macro draws at most 0.30 nA (ff_1v95_70c) against the specification's 20 nA. At 70 C
nearly all of it is the cell diffusions' leakage into the n-wells on VNW, and the drawn cells' diffusions leak
more into VNW than the schematic's estimated junctions, so the drawn array will draw more than this figure.

Area
----

The 4 by 4 tile drawn by layout/bk_tile4.py is 2,422 um2, so one cell with its share of the wordlines and
bitlines takes 151 um2, 8,958 F2 with F = 130 nm. The array of 256 cells takes about 38,800 um2. The periphery is
not drawn.

Plots
-----

.. figure:: offsets.png

   Input-referred offset at tt_1v80_27c, and flipped bits and ones at every corner over 200 samples.
   doc/offsets.txt names the run.

.. figure:: wake.png

   Wake-up of one row at ss_1v40_0c from a long sleep. doc/wake.txt names the run.

.. figure:: read.png

   One read's bitlines and REF at ss_1v40_0c. doc/read.txt names the run.

.. figure:: tile.png

   The 4 by 4 tile.
