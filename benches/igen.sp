gs_igen block bench: operating point, output flatness and ratio drift against TC code

.param tcdesign=4

* supply, enable and TC pins
Vdd vdd 0 {vdd}
Ven en_src 0 dc {vdd} pwl(0 0 2u 0 2.1u {vdd})
Venb enb_src 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)
Ren en_src en_hv 1k
Renb enb_src enb_hv 1k
Vtc2 tc2_src 0 dc {vdd*floor(tcdesign/4)}
Vtc1 tc1_src 0 dc {vdd*(floor(tcdesign/2)-2*floor(tcdesign/4))}
Vtc0 tc0_src 0 dc {vdd*(tcdesign-2*floor(tcdesign/2))}
Rtc2 tc2_src tc_hv2 1k
Rtc1 tc1_src tc_hv1 1k
Rtc0 tc0_src tc_hv0 1k

* ich held at 0.3 V through 10 kohm and an ammeter
Vich ich_src 0 dc 0.3
Rich ich ich_meter 10k
Vichm ich_meter ich_src 0

* comparator bias diodes
Vbc1m vdd bc1_top 0
Vbc2m vdd bc2_top 0
XLB1 ibc1 ibc1 bc1_top bc1_top sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB2 ibc2 ibc2 bc2_top bc2_top sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias-good capacitor held discharged
XCBG ibg 0 cap_cmim w=29.4u l=29.4u
XMBG ibg vdd ibg_meter 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vbgm ibg_meter 0 0

XDUT vdd 0 en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth gs_igen

.option method=gear reltol=1e-4

.nodeset v(xdut.vgp)={vdd-0.75} v(xdut.vcp)={vdd-1.2} v(xdut.vgn)=1.3 v(xdut.vgc)={vdd-1.15} v(xdut.vbn)=0.8

.control
set noaskquit
save all @n.xdut.xmn2.nsg13_hv_nmos[ids] @n.xdut.xmn3.nsg13_hv_nmos[ids]

* operating point at the corner
op
let ip = @n.xdut.xmn2.nsg13_hv_nmos[ids]
if ip < 0.05e-6
  echo "igen: operating point found the zero-current state"
  quit 1
end
let ip_ua = ip*1e6
let ic_ua = @n.xdut.xmn3.nsg13_hv_nmos[ids]*1e6
let ich_ua = i(vichm)*1e6
let vth_v = v(vth)
let ibc_ua = 0.5*(i(vbc1m)+i(vbc2m))*1e6
let ibg_ua = i(vbgm)*1e6
let vrc_v = v(xdut.rc)
echo "ip_ua = $&ip_ua"
echo "ic_ua = $&ic_ua"
echo "ich_ua = $&ich_ua"
echo "vth_v = $&vth_v"
echo "vrc_v = $&vrc_v"
echo "ibc_ua = $&ibc_ua"
echo "ibg_ua = $&ibg_ua"
let ibc1_op = i(vbc1m)
set ibc1_op = "$&ibc1_op"
let tcd2 = @vtc2[dc]
let tcd1 = @vtc1[dc]
let tcd0 = @vtc0[dc]
set tcd2 = "$&tcd2"
set tcd1 = "$&tcd1"
set tcd0 = "$&tcd0"

* output flatness from 0 to 0.6 V
dc vich 0 0.6 0.3
let ichs = i(vichm)
let flat0 = abs(ichs[0]/ichs[1]-1)
let flat6 = abs(ichs[2]/ichs[1]-1)
let ich_flat_pct = 100*flat0
if flat6 > flat0
  let ich_flat_pct = 100*flat6
end
echo "ich_flat_pct = $&ich_flat_pct"

* ratio I_ch/Vth over temperature for every TC code
* The sweep runs -40 to 85 C in 1 K steps and the drift is read at -40, -10, 27, 55 and 85 C.
set bestcode = -1
set bestdrift = 1e9
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  let v2 = b2*@vdd[dc]
  let v1 = b1*@vdd[dc]
  let v0 = b0*@vdd[dc]
  alter vtc2 dc = $&v2
  alter vtc1 dc = $&v1
  alter vtc0 dc = $&v0
  dc temp -40 85 1
  let ipmin = vecmin(@n.xdut.xmn2.nsg13_hv_nmos[ids])
  if ipmin < 0.02e-6
    echo "igen: zero-current state at code $code"
    quit 1
  end
  let ratio = i(vichm)/v(vth)
  let ref = ratio[67]
  let picks = vector(5)
  let picks[0] = ratio[0]/ref - 1
  let picks[1] = ratio[30]/ref - 1
  let picks[2] = ratio[67]/ref - 1
  let picks[3] = ratio[95]/ref - 1
  let picks[4] = ratio[125]/ref - 1
  let drift = 100*vecmax(abs(picks))
  echo "ratio_drift_{$code}_pct = $&drift"
  let best = $bestdrift
  if drift < best
    set bestdrift = "$&drift"
    set bestcode = $code
  end
end
echo "best_tc = $bestcode"

* the same bias reached from the enable edge at 2 us, from power-down
* It runs last because a dc analysis after a tran run settles to wrong points here.
alter vtc2 dc = $tcd2
alter vtc1 dc = $tcd1
alter vtc0 dc = $tcd0
tran 50n 60u 0 200n
let ibtran = i(vbc1m)
let ibend = ibtran[length(ibtran)-1]
let ibc_tran_err_pct = abs(ibend/{$ibc1_op}-1)*100
echo "ibc_tran_err_pct = $&ibc_tran_err_pct"

.endc

.end
