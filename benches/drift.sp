* gumsleep frequency drift from -40 to 85 C at the corner's process and supply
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

* each temperature runs to the second CLK rise after EN
foreach celsius -40 -10 27 55 85
  set temp = $celsius
  stop when v(clk) gt $&half
  tran 50n 600u 0 $&cap
  delete all
  stop when v(clk) lt $&half
  resume
  delete all
  stop when v(clk) gt $&half
  resume
  delete all
  wrdata drift_{$celsius}.txt v(en) v(clk)
end
.endc
.end
