gs_iface up-shifter testbench at 3.6 V and 1.08 V

* Worst supply pair whatever the corner, ramped from zero
VDD vdd_i 0 PWL(0 0 0.5u 3.6)
VDDL vddl_i 0 PWL(0 0 0.5u 1.08)
VDRV vdrv 0 PWL(0 0 0.5u 1.08)
VLOAD vload 0 PWL(0 0 0.5u 1.08)
VBG vbg 0 PWL(0 0 0.5u 3.6)

XDUT vdd_i vddl_i 0 p_en p_tc2 p_tc1 p_tc0 p_t6 p_t5 p_t4 p_t3 p_t2 p_t1 p_t0 ibg ck_hv o_en enb_hv o_tc2 o_tc1 o_tc0 o_t6 o_t5 o_t4 o_t3 o_t2 o_t1 o_t0 rst clk gs_iface
RCK ck_hv 0 1k

* Pins from kit buffers, one 100 ns pulse each, 200 ns apart
Ven s_en 0 PWL(0 0 1.1u 0 1.101u 1.08 1.2u 1.08 1.201u 0)
XDen p_en s_en vdrv 0 sg13g2_buf_1
Vtc2 s_tc2 0 PWL(0 0 1.3u 0 1.301u 1.08 1.4u 1.08 1.401u 0)
XDtc2 p_tc2 s_tc2 vdrv 0 sg13g2_buf_1
Vtc1 s_tc1 0 PWL(0 0 1.5u 0 1.501u 1.08 1.6u 1.08 1.601u 0)
XDtc1 p_tc1 s_tc1 vdrv 0 sg13g2_buf_1
Vtc0 s_tc0 0 PWL(0 0 1.7u 0 1.701u 1.08 1.8u 1.08 1.801u 0)
XDtc0 p_tc0 s_tc0 vdrv 0 sg13g2_buf_1
Vt6 s_t6 0 PWL(0 0 1.9u 0 1.901u 1.08 2u 1.08 2.001u 0)
XDt6 p_t6 s_t6 vdrv 0 sg13g2_buf_1
Vt5 s_t5 0 PWL(0 0 2.1u 0 2.101u 1.08 2.2u 1.08 2.201u 0)
XDt5 p_t5 s_t5 vdrv 0 sg13g2_buf_1
Vt4 s_t4 0 PWL(0 0 2.3u 0 2.301u 1.08 2.4u 1.08 2.401u 0)
XDt4 p_t4 s_t4 vdrv 0 sg13g2_buf_1
Vt3 s_t3 0 PWL(0 0 2.5u 0 2.501u 1.08 2.6u 1.08 2.601u 0)
XDt3 p_t3 s_t3 vdrv 0 sg13g2_buf_1
Vt2 s_t2 0 PWL(0 0 2.7u 0 2.701u 1.08 2.8u 1.08 2.801u 0)
XDt2 p_t2 s_t2 vdrv 0 sg13g2_buf_1
Vt1 s_t1 0 PWL(0 0 2.9u 0 2.901u 1.08 3u 1.08 3.001u 0)
XDt1 p_t1 s_t1 vdrv 0 sg13g2_buf_1
Vt0 s_t0 0 PWL(0 0 3.1u 0 3.101u 1.08 3.2u 1.08 3.201u 0)
XDt0 p_t0 s_t0 vdrv 0 sg13g2_buf_1

* Next-stage gate loads
XLtc2 0 o_tc2 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLtc1 0 o_tc1 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLtc0 0 o_tc0 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt6 0 o_t6 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt5 0 o_t5 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt4 0 o_t4 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt3 0 o_t3 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt2 0 o_t2 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt1 0 o_t1 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLt0 0 o_t0 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLen 0 o_en 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLenb 0 enb_hv 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLrst 0 rst 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLD clk_out clk vload 0 sg13g2_buf_1

* Bias-good current: PMOS mirror, off while en_hv is low
IREF bg_ref 0 0.1u
XMB1 bg_ref bg_ref vbg vbg sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 ibg bg_ref vbg vbg sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 bg_ref o_en vbg vbg sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tighter truncation control: with the defaults the step collapses at some edges
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16

.control
tran 0.1n 3.5u 0 5n
set fails = 0
let worst = 0
let k = 0
foreach p en tc2 tc1 tc0 t6 t5 t4 t3 t2 t1 t0
  let t0 = 1.1u + 0.2u*k
  let tb = t0 - 20n
  let th = t0 + 90n
  let ta = t0 + 190n
  let vb = -1
  let vh = -1
  let va = -1
  meas tran vb find v(o_$p) at=$&tb
  meas tran vh find v(o_$p) at=$&th
  meas tran va find v(o_$p) at=$&ta
  let dup = -1
  let ddn = -1
  meas tran dup trig v(p_$p) val=0.54 rise=1 td=$&tb targ v(o_$p) val=1.8 rise=1 td=$&tb
  meas tran ddn trig v(p_$p) val=0.54 fall=1 td=$&tb targ v(o_$p) val=1.8 fall=1 td=$&tb
  let good = (vb lt 0.36) and (vh gt 3.24) and (dup gt 0)
  if k gt 0
    let good = good and (va lt 0.36) and (ddn gt 0)
  end
  if good
    if dup gt worst
      let worst = dup
    end
    if k gt 0
      if ddn gt worst
        let worst = ddn
      end
    end
  else
    let f = $fails + 1
    set fails = "$&f"
  end
  let k = k + 1
end
echo "shift_fail = $fails"
if $fails = 0
  let dns = worst*1e9
  echo "shift_delay_ns = $&dns"
end
.endc
.end
