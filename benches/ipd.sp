* gumsleep power-down current, entered from running
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(xdut.va) v(xdut.vb) i(vvdd) i(vvddl)
let supply = @vvddl[pwl]
let level = supply[3]
let half = level / 2
let cap = @vstepcap[dc]

* Run to the second CLK rise, drop EN 1 us later and run 120 us more; the last 20 us are
* averaged. The EN edge set mid-run gets no breakpoint of its own, so it is 20 ns long.
stop when v(clk) gt $&half
tran 50n 600u 0 $&cap
delete all
stop when v(clk) lt $&half
resume
delete all
stop when v(clk) gt $&half
resume
delete all
let off = time[length(time) - 1] + 1u
let offb = off + 20n
let stop = off + 120u
alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
stop when time gt $&stop
resume
delete all
wrdata ipd.txt v(en) v(clk) v(xdut.va) v(xdut.vb) i(vvdd) i(vvddl)
.endc
.end
