* gumsleep trim code stepped from 64 to 0 and back while a bank ramps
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

* code of the step; pins.inc holds the first one
let other = 0

* one period at code 64 to place the step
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

* Step every bit to the other code at 70 % of the high half that starts now. The static sources
* of pins.inc become PWL here, and each input ramps over 100 ns (two steps of the 50 ns cap)
* because an edge altered into a running transient gets no breakpoint. The kit buffers make the
* pin edges.
let down = now + 0.35 * (now - first)
let down_from = down - 50n
let down_to = down + 50n
foreach bit 6 5 4 3 2 1 0
  let weight = 2^$bit
  let old = @vtrim{$bit}[dc]
  let new = level * (floor(other / weight) - 2 * floor(other / (2 * weight)))
  alter @vtrim{$bit}[pwl] = [ 0 $&old $&down_from $&old $&down_to $&new ]
end

* the landing period and three more
let rises = 0
while rises lt 4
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

* back to code 64 after the next fall, at 70 % of a code 0 half
stop when v(clk) lt $&half
resume
delete all
let fall = time[length(time) - 1]
let up = fall + 0.35 * (now - before)
let up_from = up - 50n
let up_to = up + 50n
foreach bit 6 5 4 3 2 1 0
  let weight = 2^$bit
  let old = @vtrim{$bit}[dc]
  let new = level * (floor(other / weight) - 2 * floor(other / (2 * weight)))
  alter @vtrim{$bit}[pwl] = [ 0 $&old $&down_from $&old $&down_to $&new $&up_from $&new $&up_to $&old ]
end

* the landing period and three more
let rises = 0
while rises lt 4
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
