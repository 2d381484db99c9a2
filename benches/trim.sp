* gumsleep trim reach at codes 0, 64 and 127
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk)
alterparam code = 0
reset
tran 50n 250u 0 20n
wrdata trim_0.txt v(en) v(clk)
alterparam code = 64
reset
tran 50n 290u 0 20n
wrdata trim_64.txt v(en) v(clk)
alterparam code = 127
reset
tran 50n 360u 0 20n
wrdata trim_127.txt v(en) v(clk)
.endc
.end
