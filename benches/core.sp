gs_core bench: banks, two comparators and latch

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VRST rst 0 PWL(0 {vdd} 2u {vdd} 2.02u 0)

* charging current; a plain source stands in for the generator's cascoded output,
* which is flat to 0.05% over the ramp range
ICH 0 ich 0.36u

* threshold tap, 100k and 1 pF as in the generator
VREF ref 0 0.46
RREF ref vth 100k
CVTH vth 0 1p

* comparator bias sinks
ISA biasa 0 0.2u
ISB biasb 0 0.2u

* trim code 64
VT6 t6 0 {vdd}
VT5 t5 0 0
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

XCAP vdd 0 ich ph phb t6 t5 t4 t3 t2 t1 t0 va vb gs_cap
XCMPA vdd 0 en va vth biasa ca gs_comp
XCMPB vdd 0 en vb vth biasb cb gs_comp
XLATCH vdd 0 ca cb rst ph phb ck gs_latch

* ck_hv load: the down-shifter input inverter
XLN ckn ck 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP ckn ck vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=gear reltol=1e-4
.tran 20n 130u

.control
save v(va) v(vb) v(vth) v(ck) v(rst) v(vdd) v(xcap.clampa) v(xcap.clampb)
run
let vh = v(vdd)[0]
let vm = vh/2
set vhigh = "$&vh"
set vmid = "$&vm"

* code 64: edges and half-periods
set f64 = -1
let trel = -1
let r1 = -1
let r2 = -1
let r4 = -1
meas tran trel when v(rst)=$vmid fall=1
meas tran r1 when v(ck)=$vmid rise=1
meas tran r2 when v(ck)=$vmid rise=2
meas tran r4 when v(ck)=$vmid rise=4
if trel > 0 and r1 > trel and r2 > r1 and r4 > r2
  let thalf = (r4 - r2)/4*1e6
  let f64 = 2/(r4 - r2)
  let fkhz = f64/1e3
  let first = (r1 - trel)*1e6
  echo "t_half_us = $&thalf"
  echo "f_khz = $&fkhz"
  echo "first_edge_us = $&first"
  set f64 = "$&f64"
end

* start of each ramp after the first swap: the release is taken where the clamp
* gate has fallen to a tenth of VDD, and the bank voltage there is extrapolated back
* from two points on the ramp, so that clamp resistance and injection both count.
* The dead time runs from a ramp crossing vth to the release of the other bank.
let vlow = 0.1*vh
set vlow = "$&vlow"
let vmax = -1
let nok = 0
let dsum = 0
foreach k 1 2 3
  let tk = -1
  let tc = -1
  meas tran tk when v(xcap.clampb)=$vlow fall=$k
  meas tran tc when v(va)=v(vth) rise=$k
  if tk > 0 and tk < 129u and tc > 0 and tc < tk
    let ta = tk + 0.2u
    let tb = tk + 0.4u
    meas tran v1 find v(vb) at=$&ta
    meas tran v2 find v(vb) at=$&tb
    let v0 = abs(2*v1 - v2)*1e3
    if v0 > vmax
      let vmax = v0
    end
    let dsum = dsum + (tk - tc)
    let nok = nok + 1
  end
end
foreach k 1 2 3
  let kk = $k + 1
  set kk = "$&kk"
  let tk = -1
  let tc = -1
  meas tran tk when v(xcap.clampa)=$vlow fall=$kk
  meas tran tc when v(vb)=v(vth) rise=$k
  if tk > 0 and tk < 129u and tc > 0 and tc < tk
    let ta = tk + 0.2u
    let tb = tk + 0.4u
    meas tran v1 find v(va) at=$&ta
    meas tran v2 find v(va) at=$&tb
    let v0 = abs(2*v1 - v2)*1e3
    if v0 > vmax
      let vmax = v0
    end
    let dsum = dsum + (tk - tc)
    let nok = nok + 1
  end
end
if nok >= 5
  let tdloop = dsum/nok*1e9
  echo "ramp_start_mv = $&vmax"
  echo "td_loop_ns = $&tdloop"
end

* codes 0 and 127; every ramp starts from 0 V, so the first whole period is settled
alter vt6 dc=0
tran 20n 45u
let q1 = -1
let q2 = -1
meas tran q1 when v(ck)=$vmid rise=1
meas tran q2 when v(ck)=$vmid rise=2
if q1 > 0 and q2 > q1 and $f64 > 0
  let up = (1/((q2 - q1)*$f64) - 1)*100
  echo "reach_up_pct = $&up"
end

alter vt6 dc=$vhigh
alter vt5 dc=$vhigh
alter vt4 dc=$vhigh
alter vt3 dc=$vhigh
alter vt2 dc=$vhigh
alter vt1 dc=$vhigh
alter vt0 dc=$vhigh
tran 20n 85u
let q1 = -1
let q2 = -1
meas tran q1 when v(ck)=$vmid rise=1
meas tran q2 when v(ck)=$vmid rise=2
if q1 > 0 and q2 > q1 and $f64 > 0
  let down = (1 - 1/((q2 - q1)*$f64))*100
  echo "reach_down_pct = $&down"
end
.endc
.end
