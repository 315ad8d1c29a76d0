read cycle of one row
.save v(clk) v(xperiph.xread.sae) v(xperiph.xread.ref) v(wl14) v(bl0) v(bl6)
.control
tran 1n 5130n 0 50n
meas tran twl when v(wl14)=$&quarter rise=1 td=$&tclk5
meas tran tsae when v(xperiph.xread.sae)=$&half rise=1 td=$&tclk5
meas tran bl0_sae find v(bl0) at=$&tsae
meas tran bl1_sae find v(bl6) at=$&tsae
meas tran ref_sae find v(xperiph.xread.ref) at=$&tsae
.endc
.end
