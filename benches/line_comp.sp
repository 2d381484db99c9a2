* gs_comp against VDD: charge drawn from the ramp and delay at 3.0 and 3.6 V
* The input is held at 0 V, as a clamped bank holds it, and then ramps at the slope of the
* whole circuit through an ammeter. The bias sink is fixed, so only the comparator moves.

.param vsup = {vdd}
.param vref = 0.466
.param slope = 30.4e3
.param hold = 16u

VDD vdd 0 {vsup}
VEN en 0 {vsup}
VRST rst 0 PWL(0 {vsup} 0.3u {vsup} 0.32u 0)
ISINK ibias 0 0.208u

* threshold tap as in the generator
VREF ref 0 {vref}
RREF ref inn 100k
CINN inn 0 1p

* ramp from the clamped level, through the ammeter
VRAMP ramp 0 PWL(0 0 {hold} 0 {hold + 0.6/slope} 0.6)
VMETER ramp inp 0

XDUT vdd 0 en inp inn ibias out gs_comp
XLOAD vdd 0 out 0 rst ph phb ck gs_latch

.control
foreach vsup 3.0 3.6
  alterparam vsup = $vsup
  reset
  save v(inp) v(inn) v(out) i(vmeter)
  tran 5n 34u 0 5n
  meas tran tx when v(inp)=v(inn) cross=1
  let vmid = $vsup / 2
  meas tran tout when v(out)=$&vmid rise=1
  meas tran qin integ i(vmeter) from=16u to=$&tx
  let qin_fc = qin * 1e15
  let td_ns = (tout - tx) * 1e9
  set name = high
  if $vsup = 3.0
    set name = low
  end
  echo "qin_{$name}_fc = $&qin_fc"
  echo "td_{$name}_ns = $&td_ns"
end
.endc
.end
