* gumsleep power-down entry at and around a CLK rise
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(vdrive)
tran 50n 175u 0 100n
wrdata runt_base.txt v(en) v(clk)

* EN edges relative to the first CLK rise of the base run
meas tran level find v(vdrive) at=1u
let half = level / 2
meas tran rise1 when v(clk)=$&half rise=1
meas tran rise2 when v(clk)=$&half rise=2
let stop = rise1 + 2 * (rise2 - rise1) + 5u

let off = rise1 - 20n
let offb = off + 1n
alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
tran 50n $&stop 0 100n
wrdata runt_m20n.txt v(en) v(clk)

let off = rise1 - 5n
let offb = off + 1n
alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
tran 50n $&stop 0 100n
wrdata runt_m5n.txt v(en) v(clk)

let off = rise1 + 5n
let offb = off + 1n
alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
tran 50n $&stop 0 100n
wrdata runt_p5n.txt v(en) v(clk)

let off = rise1 + 100n
let offb = off + 1n
alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
tran 50n $&stop 0 100n
wrdata runt_p100n.txt v(en) v(clk)
.endc
.end
