* gumsleep whole oscillator from an enable edge
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) i(vvdd) i(vvddl) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
tran 50n 290u 0 20n
wrdata osc.txt v(en) v(clk) i(vvdd) i(vvddl) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
.endc
.end
