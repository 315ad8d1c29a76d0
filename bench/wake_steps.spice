* wake_steps: breakpoint train around every read of the wake bench (written by bench/gen_steps.py)
* ngspice has no maximum step for part of a run, so pulse corners every 1 ns from 1 ns before
* each read to 27 ns after it keep the step short there, and the still clock between reads
* keeps it long. Each pulse gives four corners and repeats every read gap.
Vstep0 step1 0 PULSE(0 1 {tgap - 1n} 1n 1n 1n {tgap})
Vstep1 step2 step1 PULSE(0 1 {tgap + 3n} 1n 1n 1n {tgap})
Vstep2 step3 step2 PULSE(0 1 {tgap + 7n} 1n 1n 1n {tgap})
Vstep3 step4 step3 PULSE(0 1 {tgap + 11n} 1n 1n 1n {tgap})
Vstep4 step5 step4 PULSE(0 1 {tgap + 15n} 1n 1n 1n {tgap})
Vstep5 step6 step5 PULSE(0 1 {tgap + 19n} 1n 1n 1n {tgap})
Vstep6 step7 step6 PULSE(0 1 {tgap + 23n} 1n 1n 1n {tgap})
Vstep7 step step7 PULSE(0 1 {tgap + 27n} 1n 1n 1n {tgap})
Rstep step 0 1meg
