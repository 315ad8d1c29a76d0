* tb_io: the controller's side of the macro pins, kit buffers on VDDD and the flops that take Q
.subckt tb_io VDDD EN_S CLK_S RE_S RA0_S RA1_S RA2_S RA3_S EN CLK RE RA0 RA1 RA2 RA3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* drivers
Xbuf_en EN_S 0 0 VDDD VDDD EN sky130_fd_sc_hd__buf_2
Xbuf_clk CLK_S 0 0 VDDD VDDD CLK sky130_fd_sc_hd__buf_2
Xbuf_re RE_S 0 0 VDDD VDDD RE sky130_fd_sc_hd__buf_2
Xbuf_ra0 RA0_S 0 0 VDDD VDDD RA0 sky130_fd_sc_hd__buf_2
Xbuf_ra1 RA1_S 0 0 VDDD VDDD RA1 sky130_fd_sc_hd__buf_2
Xbuf_ra2 RA2_S 0 0 VDDD VDDD RA2 sky130_fd_sc_hd__buf_2
Xbuf_ra3 RA3_S 0 0 VDDD VDDD RA3 sky130_fd_sc_hd__buf_2

* Q loads
Xflop_q0 CLK Q0 0 0 VDDD VDDD taken0 sky130_fd_sc_hd__dfxtp_1
Xflop_q1 CLK Q1 0 0 VDDD VDDD taken1 sky130_fd_sc_hd__dfxtp_1
Xflop_q2 CLK Q2 0 0 VDDD VDDD taken2 sky130_fd_sc_hd__dfxtp_1
Xflop_q3 CLK Q3 0 0 VDDD VDDD taken3 sky130_fd_sc_hd__dfxtp_1
Xflop_q4 CLK Q4 0 0 VDDD VDDD taken4 sky130_fd_sc_hd__dfxtp_1
Xflop_q5 CLK Q5 0 0 VDDD VDDD taken5 sky130_fd_sc_hd__dfxtp_1
Xflop_q6 CLK Q6 0 0 VDDD VDDD taken6 sky130_fd_sc_hd__dfxtp_1
Xflop_q7 CLK Q7 0 0 VDDD VDDD taken7 sky130_fd_sc_hd__dfxtp_1
Xflop_q8 CLK Q8 0 0 VDDD VDDD taken8 sky130_fd_sc_hd__dfxtp_1
Xflop_q9 CLK Q9 0 0 VDDD VDDD taken9 sky130_fd_sc_hd__dfxtp_1
Xflop_q10 CLK Q10 0 0 VDDD VDDD taken10 sky130_fd_sc_hd__dfxtp_1
Xflop_q11 CLK Q11 0 0 VDDD VDDD taken11 sky130_fd_sc_hd__dfxtp_1
Xflop_q12 CLK Q12 0 0 VDDD VDDD taken12 sky130_fd_sc_hd__dfxtp_1
Xflop_q13 CLK Q13 0 0 VDDD VDDD taken13 sky130_fd_sc_hd__dfxtp_1
Xflop_q14 CLK Q14 0 0 VDDD VDDD taken14 sky130_fd_sc_hd__dfxtp_1
Xflop_q15 CLK Q15 0 0 VDDD VDDD taken15 sky130_fd_sc_hd__dfxtp_1
.ends tb_io
