* one transient over the whole sequence, CLK and Q written for benches/reads.py
.include $ROOT/benches/options.inc
.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
.tran 100p {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
wrdata reads.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3)
.endc
