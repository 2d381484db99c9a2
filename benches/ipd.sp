* gumsleep power-down current, entered from running
.include spice/gumsleep.sp
.include benches/pins.inc

* EN falls at 80 us, after the second CLK rise at every locked corner (77.3 us at ss_cold), and
* the run ends 140 us later; the last 20 us are averaged, at least 90 us after the entry at the
* next CLK fall. The fall is an edge of the source from the start, so the simulator breaks at it.
.param en_fall = 80u
Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl} {en_fall} {vddl} {en_fall + 20n} 0)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(xdut.va) v(xdut.vb) i(vvdd) i(vvddl)
let cap = @vstepcap[dc]
let enable = @ven[pwl]
let stop = enable[6] + 140u
tran 50n $&stop 0 $&cap
wrdata ipd.txt v(en) v(clk) v(xdut.va) v(xdut.vb) i(vvdd) i(vvddl)
.endc
.end
