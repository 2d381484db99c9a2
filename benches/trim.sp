* gumsleep trim reach at codes 64, 0 and 127 in one run
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk)
let supply = @vvddl[pwl]
let level = supply[3]
let half = level / 2
let cap = @vstepcap[dc]

* code 64 from pins.inc to the third CLK rise after EN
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
wrdata trim_64.txt v(en) v(clk)

* Each new code is set 2 us after a CLK rise, while a bank ramps, and the run goes two rises on:
* the period that holds the change is disturbed and the next one is settled (trimstep bench).
* Each file holds the run so far, so its last period is the new code's. The pins ramp over 100
* ns because an edge altered into a running transient gets no breakpoint.
let old = 64
foreach code 0 127
  let now = time[length(time) - 1]
  let from = now + 2u
  let to = from + 100n
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    let before = level * (floor(old / weight) - 2 * floor(old / (2 * weight)))
    let after = level * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter @vtrim{$bit}[pwl] = [ 0 $&before $&from $&before $&to $&after ]
  end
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
  wrdata trim_{$code}.txt v(en) v(clk)
  let old = $code
end
.endc
.end
