* gumsleep power-down current, entered from running
.include spice/gumsleep.sp
.include benches/pins.inc

* EN high at 5 us, low at 140 us; the last 20 us of the run are averaged
Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl} 140u {vddl} 140.001u 0)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(xdut.va) v(xdut.vb) i(vvdd) i(vvddl)
tran 50n 260u 0 20n
wrdata ipd.txt v(en) v(clk) v(xdut.va) v(xdut.vb) i(vvdd) i(vvddl)
.endc
.end
