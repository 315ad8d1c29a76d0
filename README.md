# bobkey

bobkey is a 256-bit chip-identity macro on SKY130 for a disposable ECG patch. A 16 by 16 array of
two-transistor amplifier PUF cells is read one row of 16 bits at a time through precharged bitlines and one sense
latch per column. Each cell is a chain of five identical sub-threshold pairs: the first generates its switching
voltage, the next four amplify the mismatch between their own switching voltages and that one to a rail. The
macro runs from 1.40 to 1.95 V at 0 to 70 C and sleeps behind a PMOS header between authentications.

```
 VDD (always on) --+------------------+---------- VNW (cell n-wells, tied to VDD)
                   | bk_header        |
          EN --> [driver on VDD] --> VDDA leg (array)    VDDP leg + decap (periphery)
                                      |                       |
 CLK, RE, RA[3:0] -> bk_timing -> RAL[3:0], PCH_B, WLE, SAE -> bk_rowdec -> WL[15:0]
                                      |                       |
                    16 x 16 bk_cell array --> BL[15:0]   bk_refcol --> REF, DONE
                    bk_precharge on every BL
                    16 x bk_sense (gates on BL and REF) --> Q[15:0]
```

## Results

RESULTS

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Anything not met yet is
listed, with its reason, in `signoff/pending`.

On a fresh machine, set up and run the sign-off with

    python3 -m pip install -r requirements.txt && make signoff

and run the project's own tests with

    make test

`.ci/run` does both, then prints `signoff/pending`. While designing, one bench runs at one corner with
`make sim BENCH=read CORNER=ss_1v40_0c SAMPLES=3`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and spice/gen_array.py, which writes the array netlists |
| bench/ | ngspice testbenches and their readout |
| sizing/ | table generators and sizing scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
| tests/ | pytest tests; tests/cases holds their inputs |
