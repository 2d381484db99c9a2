* gumsleep power-down entry at and around a CLK rise
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(vdrive)
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]

* base run to the second CLK rise after EN
stop when v(clk) gt $&half
tran 50n 600u 0 $&cap
delete all
stop when v(clk) lt $&half
resume
delete all
stop when v(clk) gt $&half
resume
delete all
wrdata runt_base.txt v(en) v(clk)

* EN falls relative to the first CLK rise of the base run. Measures live in the base run's plot,
* so the times are kept as variables for the later runs.
meas tran level find v(vdrive) at=2u
let half = level / 2
meas tran rise1 when v(clk)=$&half rise=1
meas tran rise2 when v(clk)=$&half rise=2
let stop = rise1 + 2 * (rise2 - rise1) + 5u
set level = "$&level"
set stop = "$&stop"
let fall = rise1 - 20n
let done = fall + 1n
set fall_m20 = "$&fall"
set done_m20 = "$&done"
let fall = rise1 - 5n
let done = fall + 1n
set fall_m5 = "$&fall"
set done_m5 = "$&done"
let fall = rise1 + 5n
let done = fall + 1n
set fall_p5 = "$&fall"
set done_p5 = "$&done"
let fall = rise1 + 100n
let done = fall + 1n
set fall_p100 = "$&fall"
set done_p100 = "$&done"

alter @ven[pwl] = [ 0 0 5u 0 5.001u $level $fall_m20 $level $done_m20 0 ]
tran 50n $stop 0 $&cap
wrdata runt_m20n.txt v(en) v(clk)

alter @ven[pwl] = [ 0 0 5u 0 5.001u $level $fall_m5 $level $done_m5 0 ]
tran 50n $stop 0 $&cap
wrdata runt_m5n.txt v(en) v(clk)

alter @ven[pwl] = [ 0 0 5u 0 5.001u $level $fall_p5 $level $done_p5 0 ]
tran 50n $stop 0 $&cap
wrdata runt_p5n.txt v(en) v(clk)

alter @ven[pwl] = [ 0 0 5u 0 5.001u $level $fall_p100 $level $done_p100 0 ]
tran 50n $stop 0 $&cap
wrdata runt_p100n.txt v(en) v(clk)
.endc
.end
