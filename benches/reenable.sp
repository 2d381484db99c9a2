* gumsleep reenable: EN low 1 us while running; EN is back before the next CLK fall, so there is no power-down and the clock runs on; and an EN rise just behind a delayed entry
.include spice/gumsleep.sp
.include benches/pins.inc

* running from 5 us, EN low from 130 us to 131 us
Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl} 130u {vddl} 130.001u 0 131u 0 131.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(vdrive)
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]

* past the second EN rise, then to the third CLK rise after it
stop when time gt 131.5u
tran 50n 800u 0 $&cap
let rises = 0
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
wrdata reenable.txt v(en) v(clk)

* EN falls 5 us after the first CLK rise, so entry waits for the CLK fall, and rises again 5 ns
* after that fall. Measures live in the first run's plot, so the times are kept as variables.
meas tran level find v(vdrive) at=2u
let half = level / 2
meas tran rise1 when v(clk)=$&half rise=1
meas tran fall1 when v(clk)=$&half fall=1
let off = rise1 + 5u
let offb = off + 1n
let on = fall1 + 5n
let onb = on + 1n
let stop = on + 200u
set level = "$&level"
set off = "$&off"
set offb = "$&offb"
set on = "$&on"
set onb = "$&onb"
set stop = "$&stop"
alter @ven[pwl] = [ 0 0 5u 0 5.001u $level $off $level $offb 0 $on 0 $onb $level ]
stop when time gt $on
tran 50n $stop 0 $&cap
let rises = 0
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
wrdata reenable_late.txt v(en) v(clk)
.endc
.end
