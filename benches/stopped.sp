* gumsleep power-down entry with the clock stopped from outside
.include spice/gumsleep.sp
.include benches/pins.inc

* A tighter truncation error limit than the other benches. With the common options the run
* stopped with 'timestep too small' at the fall of EN or at the timer's trip in gs_iface, at tt
* and ss_cold, while trtol=1 runs every corner to the end (doc/design-notes.md).
.options trtol=1

* Bench switches hold one bank at 0 V from 42 us, a little after the first CLK rise at ss_cold
* (39.7 us). That bank's comparator then never trips, so the clock stops in its phase within
* half a period of the hold, whenever the hold begins. EN falls 30 us after the hold, later than
* the longest half-period. Both edges are in the sources before the run starts, so the
* simulator breaks at them.
.param hold_start = 42u
.param en_fall = 72u
Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl} {en_fall} {vddl} {en_fall + 20n} 0)
Vhold_a hold_a 0 pwl(0 0 {hold_start} 0 {hold_start + 20n} {vsup})
Vhold_b hold_b 0 pwl(0 0 1 0)
Xhold_a xdut.va hold_a 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhold_b xdut.vb hold_b 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) i(vvdd) i(vvddl) v(xdut.en_hv)
let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]
let enable = @ven[pwl]
let fall = enable[6]
let stop = fall + 100.5u
let gate = @vhold_a[pwl]
let hold = gate[2]
let holdb = gate[4]
let high = gate[5]

* bank A held, then bank B
foreach bank 1 2
  if $bank = 2
    alter @vhold_a[pwl] = [ 0 0 1 0 ]
    alter @vhold_b[pwl] = [ 0 0 $&hold 0 $&holdb $&high ]
  end
  tran 50n $&stop 0 $&cap
  let reached = time[length(time) - 1]
  if reached lt stop - 1n
    echo "error: bank $bank: the run ended at $&reached s"
    quit 1
  end

  * The fixed edges are right only if CLK rose before the hold and made at most one edge
  * between the hold and the fall of EN.
  let above = v(clk) gt half
  let points = length(time)
  let flips = abs(above[1,points - 1] - above[0,points - 2])
  let window = time[1,points - 1] ge hold and time[1,points - 1] le fall
  let moves = mean(flips * window) * (points - 1)
  let risen = vecmax(above * (time lt hold))
  if risen lt 1 or moves gt 1.5
    echo "error: bank $bank: the clock did not stop between the hold and the fall of EN"
    quit 1
  end
  wrdata stopped_{$bank}.txt v(en) v(clk) i(vvdd) i(vvddl) v(xdut.en_hv)
end
.endc
.end
