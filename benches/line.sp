* gumsleep frequency against VDD at 27 C
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk)
alterparam vsup = 3.0
reset
set temp = 27
tran 50n 290u 0 20n
wrdata line_3v0.txt v(en) v(clk)
alterparam vsup = 3.3
reset
set temp = 27
tran 50n 290u 0 20n
wrdata line_3v3.txt v(en) v(clk)
alterparam vsup = 3.6
reset
set temp = 27
tran 50n 290u 0 20n
wrdata line_3v6.txt v(en) v(clk)
.endc
.end
