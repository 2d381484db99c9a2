gs_igen start-up from zero current: fast and slow supply ramps, enable edge

* supply and enable, reshaped by alter for each case
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Ven en_src 0 dc {vdd} pwl(0 0 10u {vdd})
Venb enb_src 0 dc 0 pwl(0 0 1 0)
Ren en_src en_hv 1k
Renb enb_src enb_hv 1k
Rtc2 vdd tc_hv2 1k
Rtc1 0 tc_hv1 1k
Rtc0 0 tc_hv0 1k

* loads as in the block bench
Vich ich_src 0 dc 0.3
Rich ich ich_src 10k
Vbc1m vdd bc1_top 0
XLB1 ibc1 ibc1 bc1_top bc1_top sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB2 ibc2 ibc2 vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBG ibg 0 cap_cmim w=29.4u l=29.4u
XMBG ibg vdd 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Vddm vdd vdd_dut 0
XDUT vdd_dut 0 en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth gs_igen

.option method=gear reltol=1e-4

.control
set noaskquit
let vfinal = @vdd[dc]
let worst = 0

* The settled current is the mean of the samples in the last 10 us. A case counts from the
* end of the ramp (or the enable edge) to the last sample outside 1 % of it.

* fast ramp, 10 us, enable tied to the supply
tran 50n 160u 0 100n uic
let ib = i(vbc1m)
let ibset = mean(ib*(time ge 150u))/mean(time ge 150u)
let bad = abs(ib/ibset-1) gt 0.01
let tlast = vecmax(time*bad)
let startup_fast_us = (tlast-10u)*1e6
if startup_fast_us < 0
  let startup_fast_us = 0
end
* A loop left at zero current never settles within the run, which is what the figure says.
if ibset < 0.05e-6
  echo "startup: fast ramp left the loop at zero current"
  let startup_fast_us = 150
end
echo "startup_fast_us = $&startup_fast_us"
let worst = startup_fast_us

* slow ramp, 1 ms, enable tied to the supply
alter @vdd[pwl] = [ 0 0 1m $&vfinal ]
alter @ven[pwl] = [ 0 0 1m $&vfinal ]
tran 100n 1.15m 0 500n uic
let ib = i(vbc1m)
let ibset = mean(ib*(time ge 1.14m))/mean(time ge 1.14m)
let bad = abs(ib/ibset-1) gt 0.01
let tlast = vecmax(time*bad)
let startup_slow_us = (tlast-1m)*1e6
if startup_slow_us < 0
  let startup_slow_us = 0
end
if ibset < 0.05e-6
  echo "startup: slow ramp left the loop at zero current"
  let startup_slow_us = 150
end
echo "startup_slow_us = $&startup_slow_us"
if startup_slow_us > worst
  let worst = startup_slow_us
end

* enable edge with the supply up, from the power-down operating point, then back to power-down
alter @vdd[pwl] = [ 0 $&vfinal 1 $&vfinal ]
alter @ven[pwl] = [ 0 0 5u 0 5.1u $&vfinal 165u $&vfinal 165.1u 0 ]
alter @venb[pwl] = [ 0 $&vfinal 5u $&vfinal 5.1u 0 165u 0 165.1u $&vfinal ]
tran 50n 265u 0 100n
let ib = i(vbc1m)
let settle = time ge 150u and time le 160u
let ibset = mean(ib*settle)/mean(settle)
let bad = abs(ib/ibset-1) gt 0.01 and time le 160u
let tlast = vecmax(time*bad)
let startup_en_us = (tlast-5u)*1e6
if startup_en_us < 0
  let startup_en_us = 0
end
if ibset < 0.05e-6
  echo "startup: enable edge left the loop at zero current"
  let startup_en_us = 155
end
echo "startup_en_us = $&startup_en_us"
if startup_en_us > worst
  let worst = startup_en_us
end

* power-down current of gs_igen alone, 50 us after the enable falls
let off = time ge 215u
let ipd_na = mean(i(vddm)*off)/mean(off)*1e9
let vth_off_mv = v(vth)[length(time)-1]*1000
echo "ipd_na = $&ipd_na"
echo "vth_off_mv = $&vth_off_mv"

echo "startup_us = $&worst"
.endc

.end
