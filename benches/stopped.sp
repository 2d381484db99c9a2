* gumsleep power-down entry with the clock stopped from outside
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

* Bench switches that hold one bank at 0 V, so its comparator never trips and the clock stops
* with that bank ramping. Bank A and bank B stop the clock in opposite phases.
Vhold_a hold_a 0 pwl(0 0 1 0)
Vhold_b hold_b 0 pwl(0 0 1 0)
Xhold_a xdut.va hold_a 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_b xdut.vb hold_b 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) i(vvdd) i(vvddl)
let supply = @vvddl[pwl]
let level = supply[3]
let half = level / 2
let high = @vvdd[pwl]
let vhigh = high[3]
let cap = @vstepcap[dc]

* The edges set from here on get no breakpoint of their own, so they are 20 ns long.
foreach bank 1 2
  * run to the second CLK rise, hold bank A (run 1) or B (run 2), drop EN 70 us later
  stop when v(clk) gt $&half
  tran 50n 800u 0 $&cap
  delete all
  stop when v(clk) lt $&half
  resume
  delete all
  stop when v(clk) gt $&half
  resume
  delete all
  let now = time[length(time) - 1]
  let hold = now + 1u
  let holdb = hold + 20n
  let off = now + 70u
  let offb = off + 20n
  let stop = off + 100u
  let gate_a = vhigh * ($bank = 1)
  let gate_b = vhigh * ($bank = 2)
  alter @vhold_a[pwl] = [ 0 0 $&hold 0 $&holdb $&gate_a ]
  alter @vhold_b[pwl] = [ 0 0 $&hold 0 $&holdb $&gate_b ]
  alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
  stop when time gt $&stop
  resume
  delete all
  wrdata stopped_{$bank}.txt v(en) v(clk) i(vvdd) i(vvddl)
  alter @vhold_a[pwl] = [ 0 0 1 0 ]
  alter @vhold_b[pwl] = [ 0 0 1 0 ]
  alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level ]
  reset
end
.endc
.end
