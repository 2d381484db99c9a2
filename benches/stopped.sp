* gumsleep power-down entry with the clock stopped from outside
.include spice/gumsleep.sp
.include benches/pins.inc

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

* Backward Euler. With gear of order 2 ngspice stopped ('timestep too small' at an npn13G2 of
* gs_igen) on the breakpoint of the EN fall at tt, and at the timer's power-down at tt and
* ff_hot (doc/design-notes.md). The figures are currents 100 us after EN fell; at ff_hot, where
* the order-2 run finished, stopped_ipd moved by under 0.01 %. It costs several times the CPU
* time (runs/cost.md).
.options maxord=1

* Bench switches that hold one bank at 0 V, so its comparator never trips and the clock stops
* with that bank ramping. Bank A and bank B stop the clock in opposite phases.
Vhold_a hold_a 0 pwl(0 0 1 0)
Vhold_b hold_b 0 pwl(0 0 1 0)
Xhold_a xdut.va hold_a 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_b xdut.vb hold_b 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) i(vvdd) i(vvddl) v(xdut.en_hv)
let supply = @vvddl[pwl]
let level = supply[3]
let half = level / 2
let high = @vvdd[pwl]
let vhigh = high[3]
let cap = @vstepcap[dc]

* Each bank runs twice: once to find the second CLK rise, then again from 0 with the hold
* switch and the EN fall placed from that time, so that the simulator breaks at their edges.
* Edges altered into a running transient get no breakpoint, and the stops they caused at the
* EN fall are in doc/design-notes.md.
foreach bank 1 2
  * to the second CLK rise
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
  * hold bank A (run 1) or B (run 2) 1 us later, drop EN 70 us later, run 102 us past that
  let hold = now + 1u
  let holdb = hold + 20n
  let off = now + 70u
  let offb = off + 20n
  let stop = off + 102u
  let gate_a = vhigh * ($bank = 1)
  let gate_b = vhigh * ($bank = 2)
  reset
  alter @vhold_a[pwl] = [ 0 0 $&hold 0 $&holdb $&gate_a ]
  alter @vhold_b[pwl] = [ 0 0 $&hold 0 $&holdb $&gate_b ]
  alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level $&off $&level $&offb 0 ]
  tran 50n $&stop 0 $&cap
  wrdata stopped_{$bank}.txt v(en) v(clk) i(vvdd) i(vvddl) v(xdut.en_hv)
  alter @vhold_a[pwl] = [ 0 0 1 0 ]
  alter @vhold_b[pwl] = [ 0 0 1 0 ]
  alter @ven[pwl] = [ 0 0 5u 0 5.001u $&level ]
  reset
end
.endc
.end
