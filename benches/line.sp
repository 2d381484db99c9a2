* gumsleep frequency against VDD: 3.0, 3.3 and 3.6 V in one run
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk)
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]

* 3.0 V from power-on to the third CLK rise after EN
alterparam vsup = 3.0
reset
stop when v(clk) gt $&half
tran 50n 1m 0 $&cap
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
wrdata line_3.0.txt v(en) v(clk)

* VDD steps up by 0.3 V over 1 us, 2 us after a CLK rise, and the run goes two rises on: the bias
* settles within the period that holds the step, and the next one is measured. Each file holds the
* run so far, so its last period is the new supply's. The ramp is slow because an edge altered
* into a running transient gets no breakpoint.
let old = 3.0
foreach vsup 3.3 3.6
  let now = time[length(time) - 1]
  let from = now + 2u
  let to = from + 1u
  alter @vvdd[pwl] = [ 0 0 1u $&old $&from $&old $&to $vsup ]
  let rises = 0
  while rises lt 2
    stop when v(clk) lt $&half
    resume
    delete all
    stop when v(clk) gt $&half
    resume
    delete all
    let rises = rises + 1
  end
  wrdata line_{$vsup}.txt v(en) v(clk)
  let old = $vsup
end
.endc
.end
