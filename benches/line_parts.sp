* gumsleep period split into its parts at VDD 3.0 and 3.6 V (runs/line_parts.tcl)
* The line bench's runs, with the ramps, the threshold, the comparator outputs and the clamp
* gates saved as well.
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(xdut.vth) v(xdut.va) v(xdut.vb) v(xdut.ca) v(xdut.cb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]

* each supply runs to the fifth CLK rise after EN
foreach vsup 3.0 3.6
  alterparam vsup = $vsup
  reset
  stop when v(clk) gt $&half
  tran 50n 600u 0 $&cap
  let rises = 1
  while rises lt 5
    delete all
    stop when v(clk) lt $&half
    resume
    delete all
    stop when v(clk) gt $&half
    resume
    let rises = rises + 1
  end
  delete all
  wrdata parts_{$vsup}.txt v(en) v(clk) v(xdut.vth) v(xdut.va) v(xdut.vb) v(xdut.ca) v(xdut.cb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
end
.endc
.end
