* inputs through kit buffers, the macro, and each Q into 10 um of wire and a kit flip-flop
xbclk CLK CLK_SOURCE VDDB VSSB sg13g2_buf_2
xba0 A0 A0_SOURCE VDDB VSSB sg13g2_buf_2
xba1 A1 A1_SOURCE VDDB VSSB sg13g2_buf_2
xba2 A2 A2_SOURCE VDDB VSSB sg13g2_buf_2
xba3 A3 A3_SOURCE VDDB VSSB sg13g2_buf_2
xba4 A4 A4_SOURCE VDDB VSSB sg13g2_buf_2
xba5 A5 A5_SOURCE VDDB VSSB sg13g2_buf_2

xdut CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3 VDD VSS aarom

* 10 um of metal at about 0.2 fF/um
xwq0 Q0 VSSB cparasitic c=2f
xwq1 Q1 VSSB cparasitic c=2f
xwq2 Q2 VSSB cparasitic c=2f
xwq3 Q3 VSSB cparasitic c=2f
xfq0 QF0 CLK Q0 VDDB VDDB VSSB sg13g2_dfrbpq_1
xfq1 QF1 CLK Q1 VDDB VDDB VSSB sg13g2_dfrbpq_1
xfq2 QF2 CLK Q2 VDDB VDDB VSSB sg13g2_dfrbpq_1
xfq3 QF3 CLK Q3 VDDB VDDB VSSB sg13g2_dfrbpq_1
