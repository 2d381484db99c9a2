gs_iface enable, bias-good, down-shifter and power-down testbench

.param tck=40.025u toff=0.1u tendn=45.28u tenup=80u tstop=80u

* Supplies, ramped from zero; the drivers, the load and the bias mirror have their own
VDD vdd_i 0 PWL(0 0 0.5u {vdd})
VDDL vddl_i 0 PWL(0 0 0.5u {vddl})
VDRV vdrv 0 PWL(0 0 0.5u {vddl})
VLOAD vload 0 PWL(0 0 0.5u {vddl})
VPIN vpin 0 PWL(0 0 0.5u {vddl})
VBG vbg 0 PWL(0 0 0.5u {vdd})

XDUT vdd_i vddl_i 0 en 0 vpin vpin vpin 0 0 0 0 0 0 ibg ck_hv en_hv enb_hv tc2 tc1 tc0 t6 t5 t4 t3 t2 t1 t0 rst clk gs_iface

* EN from a kit buffer
VEN en_src 0 PWL(0 0 1u 0 1.002u {vddl} {tendn} {vddl} {tendn+2n} 0 {tenup} 0 {tenup+2n} {vddl})
XEN en en_src vdrv 0 sg13g2_buf_1

* CLK load
XLD clk_out clk vload 0 sg13g2_buf_1
CLD clk_out 0 5f

* Bias-good current: PMOS mirror, gates pulled to the rail in power-down as in the current generator
IREF bg_ref 0 0.1u
XMB1 bg_ref bg_ref vbg vbg sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 ibg bg_ref vbg vbg sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 bg_ref en_hv vbg vbg sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Latch stand-in: 30.5 us square wave through 1 kohm, held low while rst is high
VCK ck_src 0 PULSE(0 {vdd} 40u 50n 50n 15.2u 30.5u)
BCK ck_gate 0 V = v(ck_src)*(1 - v(rst)/{vdd})
RCK ck_gate ck_hv 1k

* Tighter truncation control: with the defaults the step collapses at some clock edges
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16
.save v(vdd_i) v(vddl_i) v(en) v(en_hv) v(rst) v(ibg) v(clk) i(VDD) i(VDDL)

.control
set fail = 0

* Cases a, b and e: EN falls 100 ns after a clock rise
alterparam tendn = 40.124u
reset
tran 10n 80u 0 200n
let vhv = 0.5*v(vdd_i)[length(v(vdd_i))-1]
let vlv = 0.5*v(vddl_i)[length(v(vddl_i))-1]
set vh = "$&vhv"
set vl = "$&vlv"
let trd = -1
let tpd = -1
let th1 = -1
let th2 = -1
let ivdd = 1
let ivddl = 1
meas tran trd when v(rst)=$vh fall=1 from=1u
meas tran tpd when v(en_hv)=$vh fall=1 from=1u
meas tran th1 when v(clk)=$vl rise=1 from=1u
meas tran th2 when v(clk)=$vl fall=1 from=1u
meas tran ivdd avg i(VDD) from=65u to=80u
meas tran ivddl avg i(VDDL) from=65u to=80u
if trd gt 0
  let rst_delay = (trd - 1.001u)*1e6
  echo "rst_delay_us = $&rst_delay"
end
if tpd gt 0
  let pd_wait = (tpd - 40.125u)*1e6
  echo "pd_wait_us = $&pd_wait"
  let tenup = tpd + 5n - 1n
  set tup = "$&tenup"
end
if tpd le 0
  set fail = 1
end
if th1 gt 0 and th2 gt th1
  let clkmin = (th2 - th1)*1e6
  echo "min_clk_high_us = $&clkmin"
end
if ivdd lt 0.5
  let ipd1 = -ivdd*1e9
  let ipd2 = -ivddl*1e9
  echo "ipd_vdd_na = $&ipd1"
  echo "ipd_vddl_na = $&ipd2"
end

* Case c: EN falls across a clock rise
set wmin = 1e9
set nsweep = 0
foreach off -20n -5n 5n 20n
  let tdn = 40.025u + $off - 1n
  alterparam tendn = $&tdn
  reset
  tran 10n 60u 0 200n
  let th1 = -1
  let th2 = -1
  meas tran th1 when v(clk)=$vl rise=1 from=1u
  meas tran th2 when v(clk)=$vl fall=1 from=1u
  if th1 gt 0 and th2 gt th1
    let w = (th2 - th1)*1e6
    echo "offset $off ns: clk high $&w us"
    if w lt $wmin
      set wmin = "$&w"
    end
    let nsw = $nsweep + 1
    set nsweep = "$&nsw"
  end
end
if $nsweep = 4
  echo "min_clk_high_sweep_us = $wmin"
end

* Case d: EN low for 10 us, back a few ns after the delayed internal fall
if $fail = 0
  alterparam tendn = 45.28u
  alterparam tenup = $tup
  reset
  tran 10n 100u 0 200n
  let tfall = -1
  let trise = -1
  let tagain = -1
  meas tran tfall when v(en_hv)=$vh fall=1 from=1u
  if tfall gt 0
    meas tran trise when v(rst)=$vh rise=1 from=$&tfall
  end
  if trise gt 0
    echo "rst_rises = 1"
    meas tran tagain when v(rst)=$vh fall=1 from=$&trise
    let tend = 100u
    if tagain gt trise
      let tend = tagain
    end
    meas tran bgmin min v(ibg) from=$&tfall to=$&tend
    if bgmin lt 0.05
      echo "bg_discharged = 1"
    else
      echo "bg_discharged = 0"
    end
  end
  if tfall gt 0 and trise le 0
    echo "rst_rises = 0"
  end
end

.endc
.end
