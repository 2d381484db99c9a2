* gumsleep frequency drift from -40 to 85 C at the corner's process and supply
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk)
set temp = -40
tran 50n 290u 0 20n
wrdata drift_m40.txt v(en) v(clk)
set temp = -10
tran 50n 290u 0 20n
wrdata drift_m10.txt v(en) v(clk)
set temp = 27
tran 50n 290u 0 20n
wrdata drift_27.txt v(en) v(clk)
set temp = 55
tran 50n 290u 0 20n
wrdata drift_55.txt v(en) v(clk)
set temp = 85
tran 50n 290u 0 20n
wrdata drift_85.txt v(en) v(clk)
.endc
.end
