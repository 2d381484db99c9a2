* gumsleep untrimmed frequency from its first whole period after an enable edge
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]

* to the second CLK rise after EN
stop when v(clk) gt $&half
tran 50n 600u 0 $&cap
delete all
stop when v(clk) lt $&half
resume
delete all
stop when v(clk) gt $&half
resume
delete all

wrdata untrim.txt v(clk) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
.endc
.end
