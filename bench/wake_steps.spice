* wake_steps: breakpoint train around every read of the wake bench (written by bench/gen_steps.py)
* ngspice has no maximum step for part of a run, so a breakpoint every 0.2 ns from 12 ns before each
* read to 45 ns after it keeps the step short there, and the still clock between reads keeps it long.
Vstep step 0 PWL(
+ 0.0n 0
+ 0.2n 1
+ 0.4n 0
+ 0.6n 1
+ 0.8n 0
+ 1.0n 1
+ 1.2n 0
+ 1.4n 1
+ 1.6n 0
+ 1.8n 1
+ 2.0n 0
+ 2.2n 1
+ 2.4n 0
+ 2.6n 1
+ 2.8n 0
+ 3.0n 1
+ 3.2n 0
+ 3.4n 1
+ 3.6n 0
+ 3.8n 1
+ 4.0n 0
+ 4.2n 1
+ 4.4n 0
+ 4.6n 1
+ 4.8n 0
+ 5.0n 1
+ 5.2n 0
+ 5.4n 1
+ 5.6n 0
+ 5.8n 1
+ 6.0n 0
+ 6.2n 1
+ 6.4n 0
+ 6.6n 1
+ 6.8n 0
+ 7.0n 1
+ 7.2n 0
+ 7.4n 1
+ 7.6n 0
+ 7.8n 1
+ 8.0n 0
+ 8.2n 1
+ 8.4n 0
+ 8.6n 1
+ 8.8n 0
+ 9.0n 1
+ 9.2n 0
+ 9.4n 1
+ 9.6n 0
+ 9.8n 1
+ 10.0n 0
+ 10.2n 1
+ 10.4n 0
+ 10.6n 1
+ 10.8n 0
+ 11.0n 1
+ 11.2n 0
+ 11.4n 1
+ 11.6n 0
+ 11.8n 1
+ 12.0n 0
+ 12.2n 1
+ 12.4n 0
+ 12.6n 1
+ 12.8n 0
+ 13.0n 1
+ 13.2n 0
+ 13.4n 1
+ 13.6n 0
+ 13.8n 1
+ 14.0n 0
+ 14.2n 1
+ 14.4n 0
+ 14.6n 1
+ 14.8n 0
+ 15.0n 1
+ 15.2n 0
+ 15.4n 1
+ 15.6n 0
+ 15.8n 1
+ 16.0n 0
+ 16.2n 1
+ 16.4n 0
+ 16.6n 1
+ 16.8n 0
+ 17.0n 1
+ 17.2n 0
+ 17.4n 1
+ 17.6n 0
+ 17.8n 1
+ 18.0n 0
+ 18.2n 1
+ 18.4n 0
+ 18.6n 1
+ 18.8n 0
+ 19.0n 1
+ 19.2n 0
+ 19.4n 1
+ 19.6n 0
+ 19.8n 1
+ 20.0n 0
+ 20.2n 1
+ 20.4n 0
+ 20.6n 1
+ 20.8n 0
+ 21.0n 1
+ 21.2n 0
+ 21.4n 1
+ 21.6n 0
+ 21.8n 1
+ 22.0n 0
+ 22.2n 1
+ 22.4n 0
+ 22.6n 1
+ 22.8n 0
+ 23.0n 1
+ 23.2n 0
+ 23.4n 1
+ 23.6n 0
+ 23.8n 1
+ 24.0n 0
+ 24.2n 1
+ 24.4n 0
+ 24.6n 1
+ 24.8n 0
+ 25.0n 1
+ 25.2n 0
+ 25.4n 1
+ 25.6n 0
+ 25.8n 1
+ 26.0n 0
+ 26.2n 1
+ 26.4n 0
+ 26.6n 1
+ 26.8n 0
+ 27.0n 1
+ 27.2n 0
+ 27.4n 1
+ 27.6n 0
+ 27.8n 1
+ 28.0n 0
+ 28.2n 1
+ 28.4n 0
+ 28.6n 1
+ 28.8n 0
+ 29.0n 1
+ 29.2n 0
+ 29.4n 1
+ 29.6n 0
+ 29.8n 1
+ 30.0n 0
+ 30.2n 1
+ 30.4n 0
+ 30.6n 1
+ 30.8n 0
+ 31.0n 1
+ 31.2n 0
+ 31.4n 1
+ 31.6n 0
+ 31.8n 1
+ 32.0n 0
+ 32.2n 1
+ 32.4n 0
+ 32.6n 1
+ 32.8n 0
+ 33.0n 1
+ 33.2n 0
+ 33.4n 1
+ 33.6n 0
+ 33.8n 1
+ 34.0n 0
+ 34.2n 1
+ 34.4n 0
+ 34.6n 1
+ 34.8n 0
+ 35.0n 1
+ 35.2n 0
+ 35.4n 1
+ 35.6n 0
+ 35.8n 1
+ 36.0n 0
+ 36.2n 1
+ 36.4n 0
+ 36.6n 1
+ 36.8n 0
+ 37.0n 1
+ 37.2n 0
+ 37.4n 1
+ 37.6n 0
+ 37.8n 1
+ 38.0n 0
+ 38.2n 1
+ 38.4n 0
+ 38.6n 1
+ 38.8n 0
+ 39.0n 1
+ 39.2n 0
+ 39.4n 1
+ 39.6n 0
+ 39.8n 1
+ 40.0n 0
+ 40.2n 1
+ 40.4n 0
+ 40.6n 1
+ 40.8n 0
+ 41.0n 1
+ 41.2n 0
+ 41.4n 1
+ 41.6n 0
+ 41.8n 1
+ 42.0n 0
+ 42.2n 1
+ 42.4n 0
+ 42.6n 1
+ 42.8n 0
+ 43.0n 1
+ 43.2n 0
+ 43.4n 1
+ 43.6n 0
+ 43.8n 1
+ 44.0n 0
+ 44.2n 1
+ 44.4n 0
+ 44.6n 1
+ 44.8n 0
+ 45.0n 1
+ {tgap - 12.0n} 0
+ {tgap - 11.8n} 1
+ {tgap - 11.6n} 0
+ {tgap - 11.4n} 1
+ {tgap - 11.2n} 0
+ {tgap - 11.0n} 1
+ {tgap - 10.8n} 0
+ {tgap - 10.6n} 1
+ {tgap - 10.4n} 0
+ {tgap - 10.2n} 1
+ {tgap - 10.0n} 0
+ {tgap - 9.8n} 1
+ {tgap - 9.6n} 0
+ {tgap - 9.4n} 1
+ {tgap - 9.2n} 0
+ {tgap - 9.0n} 1
+ {tgap - 8.8n} 0
+ {tgap - 8.6n} 1
+ {tgap - 8.4n} 0
+ {tgap - 8.2n} 1
+ {tgap - 8.0n} 0
+ {tgap - 7.8n} 1
+ {tgap - 7.6n} 0
+ {tgap - 7.4n} 1
+ {tgap - 7.2n} 0
+ {tgap - 7.0n} 1
+ {tgap - 6.8n} 0
+ {tgap - 6.6n} 1
+ {tgap - 6.4n} 0
+ {tgap - 6.2n} 1
+ {tgap - 6.0n} 0
+ {tgap - 5.8n} 1
+ {tgap - 5.6n} 0
+ {tgap - 5.4n} 1
+ {tgap - 5.2n} 0
+ {tgap - 5.0n} 1
+ {tgap - 4.8n} 0
+ {tgap - 4.6n} 1
+ {tgap - 4.4n} 0
+ {tgap - 4.2n} 1
+ {tgap - 4.0n} 0
+ {tgap - 3.8n} 1
+ {tgap - 3.6n} 0
+ {tgap - 3.4n} 1
+ {tgap - 3.2n} 0
+ {tgap - 3.0n} 1
+ {tgap - 2.8n} 0
+ {tgap - 2.6n} 1
+ {tgap - 2.4n} 0
+ {tgap - 2.2n} 1
+ {tgap - 2.0n} 0
+ {tgap - 1.8n} 1
+ {tgap - 1.6n} 0
+ {tgap - 1.4n} 1
+ {tgap - 1.2n} 0
+ {tgap - 1.0n} 1
+ {tgap - 0.8n} 0
+ {tgap - 0.6n} 1
+ {tgap - 0.4n} 0
+ {tgap - 0.2n} 1
+ {tgap - 0.0n} 0
+ r=0)
Rstep step 0 1meg
