gs_comp delay and current bench

.param tdis=18u

VDD vdd 0 {vdd}
VDDLOAD vddload 0 {vdd}
VEN en 0 PWL(0 {vdd} {tdis} {vdd} {tdis+20n} 0)
VRST rst 0 PWL(0 {vdd} 0.3u {vdd} 0.32u 0)

* bias sink: PTAT like the current generator, and off with the enable as it is
BSINK ibias 0 I=0.2u*(temper+273.15)/300.15*v(en)/{vdd}

* threshold tap, 100k and 1 pF as in the generator
VREF ref 0 0.46
RREF ref inn 100k
CINN inn 0 1p

* ramp at 30 mV/us from 1 us
VRAMP ramp 0 PWL(0 0 1u 0 21u 0.6)
RIN ramp inp 1k

XDUT vdd 0 en inp inn ibias out gs_comp
XLOAD vddload 0 out 0 rst ph phb ck gs_latch

* temperature probe
BTEMP tk 0 V=temper
RTK tk 0 1meg

.option method=gear reltol=1e-4
.tran 10n 25u

.control
save v(inp) v(inn) v(out) i(vdd) v(tk) v(vdd)
op
set tcorner = "$&v(tk)"
let vm = v(vdd)/2
set vmid = "$&vm"
set tdcorner = -1
set tdm40 = -1
set tdref = -1
set td85 = -1
set icomp = -1
set ioff = -1

foreach t -40 27 85
  option temp=$t
  run
  let tx = -1
  let tout = -1
  meas tran tx when v(inp)=v(inn) cross=1
  meas tran tout when v(out)=$vmid rise=1
  let td = -1
  if tx > 0
    if tout > tx
      let td = (tout - tx)*1e9
    end
  end
  if $t = -40
    set tdm40 = "$&td"
  end
  if $t = 27
    set tdref = "$&td"
  end
  if $t = 85
    set td85 = "$&td"
  end
  if abs($t - $tcorner) < 0.5
    set tdcorner = "$&td"
    let ion = 1
    let ioffv = 1
    meas tran ion avg i(vdd) from=5u to=10u
    meas tran ioffv avg i(vdd) from=22u to=25u
    if ion < 0
      let icomp = -ion*1e6
      set icomp = "$&icomp"
    end
    if ioffv < 1e-6
      let ioff = -ioffv*1e9
      set ioff = "$&ioff"
    end
  end
end

if $tdcorner > 0
  echo "td_ns = $tdcorner"
end
if $tdm40 > 0
  echo "td_m40_ns = $tdm40"
end
if $td85 > 0
  echo "td_85_ns = $td85"
end
if $tdref > 0 and $tdm40 > 0 and $td85 > 0
  let tdchange = max(abs($tdm40 - $tdref), abs($td85 - $tdref))
  echo "td_change_ns = $&tdchange"
end
if $icomp > 0
  echo "icomp_ua = $icomp"
end
if $ioff > -1
  echo "ioff_na = $ioff"
end
.endc
.end
