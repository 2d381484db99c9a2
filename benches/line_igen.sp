* gs_igen against VDD: I_ch, vth and the loop current at 3.0 and 3.6 V
* Operating points with ich held at the middle of the ramp through an ammeter and the comparator
* bias sinks loaded as in the block bench. The excess is I_ch / vth's change, which moves the
* ramps.

.param vsup = 3.0
.param vramp = 0.233

Vdd vdd 0 {vsup}
Ren vdd en_hv 1k
Renb 0 enb_hv 1k
Rtc2 vdd tc_hv2 1k
Rtc1 0 tc_hv1 1k
Rtc0 0 tc_hv0 1k

* ich at the ramp's middle, through an ammeter
Vich ich_src 0 {vramp}
Vichm ich ich_src 0

* comparator bias diodes
Vbc1m vdd bc1_top 0
XLB1 ibc1 ibc1 bc1_top bc1_top sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB2 ibc2 ibc2 vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias-good capacitor held discharged
XCBG ibg 0 cap_cmim w=29.4u l=29.4u
XMBG ibg vdd 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDUT vdd 0 en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth gs_igen

.nodeset v(xdut.vgp)={vsup-0.75} v(xdut.vcp)={vsup-1.2} v(xdut.vgn)=1.3 v(xdut.vgc)={vsup-1.15} v(xdut.vbn)=0.8

.control
save all @n.xdut.xmp2.nsg13_hv_pmos[ide] @n.xdut.xmn3.nsg13_hv_nmos[iavl] @n.xdut.xmn3.nsg13_hv_nmos[ise]
dc vdd 3.0 3.6 0.6
let ip = @n.xdut.xmp2.nsg13_hv_pmos[ide]
if vecmin(abs(ip)) lt 0.05e-6
  echo "line_igen: the operating point found the zero-current state"
  quit 1
end
let ich = i(vichm)
let ratio = ich / v(vth)
let ich_change_pct = 100 * (ich[1] / ich[0] - 1)
let vth_change_pct = 100 * (v(vth)[1] / v(vth)[0] - 1)
let excess_pct = 100 * (ratio[1] / ratio[0] - 1)
let ip_change_pct = 100 * (ip[1] / ip[0] - 1)
let ibc = i(vbc1m)
let ibc_change_pct = 100 * (ibc[1] / ibc[0] - 1)
let avl = @n.xdut.xmn3.nsg13_hv_nmos[iavl] / abs(@n.xdut.xmn3.nsg13_hv_nmos[ise])
let avl_mn3_change_pct = 100 * (avl[1] - avl[0])
let ich_ua = 1e6 * ich[0]
let vth_mv = 1e3 * v(vth)[0]
echo "ich_ua = $&ich_ua"
echo "vth_mv = $&vth_mv"
echo "ich_change_pct = $&ich_change_pct"
echo "vth_change_pct = $&vth_change_pct"
echo "excess_pct = $&excess_pct"
echo "ip_change_pct = $&ip_change_pct"
echo "ibc_change_pct = $&ibc_change_pct"
echo "avl_mn3_change_pct = $&avl_mn3_change_pct"
.endc
.end
