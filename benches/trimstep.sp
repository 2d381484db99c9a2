* gumsleep trim code stepped 64, 0, 64, 63, 64 while a bank ramps
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(trim6)
let supply = @vvddl[pwl]
let level = supply[3]
let half = level / 2
let cap = @vstepcap[dc]

* one period at code 64 to place the first step
stop when v(clk) gt $&half
tran 50n 1m 0 $&cap
let first = time[length(time) - 1]
delete all
stop when v(clk) lt $&half
resume
delete all
stop when v(clk) gt $&half
resume
delete all
let now = time[length(time) - 1]

* Each step lands at 70 % of a half-period: 64 to 0 and 64 to 63 in a high half, 0 to 64 and
* 63 to 64 in a low half. The static sources of pins.inc become PWL here, and each input ramps
* over 100 ns (two steps of the 50 ns cap) because an edge altered into a running transient gets
* no breakpoint. TRIM6 moves at every step and TRIM5 to TRIM0 only into and out of code 63.

* 64 to 0
let t1 = now + 0.35 * (now - first)
let t1a = t1 - 50n
let t1b = t1 + 50n
alter @vtrim6[pwl] = [ 0 $&level $&t1a $&level $&t1b 0 ]

* the landing period and two more
let rises = 0
while rises lt 3
  stop when v(clk) lt $&half
  resume
  delete all
  stop when v(clk) gt $&half
  resume
  delete all
  let before = now
  let now = time[length(time) - 1]
  let rises = rises + 1
end

* 0 to 64
stop when v(clk) lt $&half
resume
delete all
let fall = time[length(time) - 1]
let t2 = fall + 0.35 * (now - before)
let t2a = t2 - 50n
let t2b = t2 + 50n
alter @vtrim6[pwl] = [ 0 $&level $&t1a $&level $&t1b 0 $&t2a 0 $&t2b $&level ]
let rises = 0
while rises lt 3
  if rises gt 0
    stop when v(clk) lt $&half
    resume
    delete all
  end
  stop when v(clk) gt $&half
  resume
  delete all
  let before = now
  let now = time[length(time) - 1]
  let rises = rises + 1
end

* 64 to 63, in the high half that starts now
let t3 = now + 0.35 * (now - before)
let t3a = t3 - 50n
let t3b = t3 + 50n
alter @vtrim6[pwl] = [ 0 $&level $&t1a $&level $&t1b 0 $&t2a 0 $&t2b $&level $&t3a $&level $&t3b 0 ]
foreach bit 5 4 3 2 1 0
  alter @vtrim{$bit}[pwl] = [ 0 0 $&t3a 0 $&t3b $&level ]
end
let rises = 0
while rises lt 3
  stop when v(clk) lt $&half
  resume
  delete all
  stop when v(clk) gt $&half
  resume
  delete all
  let before = now
  let now = time[length(time) - 1]
  let rises = rises + 1
end

* 63 to 64
stop when v(clk) lt $&half
resume
delete all
let fall = time[length(time) - 1]
let t4 = fall + 0.35 * (now - before)
let t4a = t4 - 50n
let t4b = t4 + 50n
alter @vtrim6[pwl] = [ 0 $&level $&t1a $&level $&t1b 0 $&t2a 0 $&t2b $&level $&t3a $&level $&t3b 0 $&t4a 0 $&t4b $&level ]
foreach bit 5 4 3 2 1 0
  alter @vtrim{$bit}[pwl] = [ 0 0 $&t3a 0 $&t3b $&level $&t4a $&level $&t4b 0 ]
end
let rises = 0
while rises lt 3
  if rises gt 0
    stop when v(clk) lt $&half
    resume
    delete all
  end
  stop when v(clk) gt $&half
  resume
  delete all
  let rises = rises + 1
end

wrdata trimstep.txt v(clk) v(trim6)
.endc
.end
