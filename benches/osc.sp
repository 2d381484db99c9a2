* gumsleep whole oscillator from an enable edge
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) i(vvdd) i(vvddl) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)

* run to the third CLK rise after EN
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]
stop when v(clk) gt $&half
tran 50n 600u 0 $&cap
let rises = 1
while rises lt 3
  delete all
  stop when v(clk) lt $&half
  resume
  delete all
  stop when v(clk) gt $&half
  resume
  let rises = rises + 1
end
delete all

wrdata osc.txt v(en) v(clk) i(vvdd) i(vvddl) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
.endc
.end
