* gumsleep trim reach at codes 0, 64 and 127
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

* each code runs to the third CLK rise after EN
foreach code 0 64 127
  alterparam code = $code
  reset
  stop when v(clk) gt $&half
  tran 50n 800u 0 $&cap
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
  wrdata trim_{$code}.txt v(en) v(clk)
end
.endc
.end
