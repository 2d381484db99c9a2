* gumsleep period split by cause at VDD 3.0 and 3.6 V (runs/line_parts.tcl)
* The line bench's runs with gs_igen on its schematic, saving the ramps, the threshold, the
* comparator, latch and clamp nodes, and the currents of the named devices behind I_ch and vth.
.include benches/pins.inc

* spice/gumsleep.sp with ammeters in I_ch and in each comparator's ramp input, in its place
* under the pin fixture. runs/line_parts.tcl checks that it is otherwise the same netlist.
.subckt gumsleep VDD VDDL VSS EN TC2 TC1 TC0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK

Xiface VDD VDDL VSS EN TC2 TC1 TC0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibg ck_hv en_hv enb_hv
+ tc_hv2 tc_hv1 tc_hv0 trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 rst CLK gs_iface

Xigen VDD VSS en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich_meter ibc1 ibc2 ibg vth gs_igen

Xcap VDD VSS ich ph phb trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 va vb gs_cap

Xcompa VDD VSS en_hv va_meter vth ibc1 ca gs_comp
Xcompb VDD VSS en_hv vb_meter vth ibc2 cb gs_comp

Xlatch VDD VSS ca cb rst ph phb ck_hv gs_latch

Xw_ich ich VSS cparasitic c=30f
Xw_vth vth VSS cparasitic c=40f
Xw_ibc1 ibc1 VSS cparasitic c=20f
Xw_ibc2 ibc2 VSS cparasitic c=20f
Xw_ibg ibg VSS cparasitic c=20f
Xw_va va VSS cparasitic c=20f
Xw_vb vb VSS cparasitic c=20f
Xw_ck ck_hv VSS cparasitic c=15f

Vich ich_meter ich 0
Vinpa va va_meter 0
Vinpb vb vb_meter 0

.ends gumsleep

Ven en_in 0 pwl(0 0 5u 0 5.001u {vddl})

.control
set wr_singlescale
set wr_vecnames

let supply = @vvddl[pwl]
let half = supply[3] / 2
let cap = @vstepcap[dc]

* each supply runs to the fifth CLK rise after EN
foreach vsup 3.0 3.6
  alterparam vsup = $vsup
  reset

  * A reset drops saved device quantities, so the saves follow it.
  * timing nodes and ammeters
  save v(en) v(clk) v(xdut.vth) v(xdut.va) v(xdut.vb) v(xdut.ca) v(xdut.cb)
  + v(xdut.xcompa.o3) v(xdut.xcompb.o3) v(xdut.xlatch.q) v(xdut.xlatch.qd)
  + v(xdut.xcap.phn) v(xdut.xcap.phbn) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
  + i(v.xdut.vich) i(v.xdut.vinpa) i(v.xdut.vinpb)

  * I_ch path, from MN3's source to the output cascode's drain
  save @n.xdut.xigen.xmn3.nsg13_hv_nmos[ise] @n.xdut.xigen.xmn3.nsg13_hv_nmos[iavl]
  + @n.xdut.xigen.xmcc.nsg13_hv_pmos[iavl] @n.xdut.xigen.xmdc.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xmoc.nsg13_hv_pmos[ide] @n.xdut.xigen.xs0.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xs1.nsg13_hv_pmos[ide] @n.xdut.xigen.xs2.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xmco.nsg13_hv_pmos[iavl] @n.xdut.xigen.xmcv.nsg13_hv_pmos[iavl]
  + @n.xdut.xigen.xmcv.nsg13_hv_pmos[ide]

  * loop current, comparator bias and clamps
  save @n.xdut.xigen.xmp2.nsg13_hv_pmos[ide] @n.xdut.xigen.xmo1.nsg13_hv_nmos[ide]
  + @n.xdut.xigen.xmo2.nsg13_hv_nmos[ide] @n.xdut.xcap.xmka.nsg13_hv_nmos[ide]
  + @n.xdut.xcap.xmkb.nsg13_hv_nmos[ide]

  stop when v(clk) gt $&half
  tran 50n 600u 0 $&cap
  let rises = 1
  while rises lt 5
    delete all
    stop when v(clk) lt $&half
    resume
    delete all
    stop when v(clk) gt $&half
    resume
    let rises = rises + 1
  end
  delete all
  wrdata parts_{$vsup}.txt v(en) v(clk) v(xdut.vth) v(xdut.va) v(xdut.vb) v(xdut.ca) v(xdut.cb)
  + v(xdut.xcompa.o3) v(xdut.xcompb.o3) v(xdut.xlatch.q) v(xdut.xlatch.qd)
  + v(xdut.xcap.phn) v(xdut.xcap.phbn) v(xdut.xcap.clampa) v(xdut.xcap.clampb)
  + i(v.xdut.vich) i(v.xdut.vinpa) i(v.xdut.vinpb)
  + @n.xdut.xigen.xmn3.nsg13_hv_nmos[ise] @n.xdut.xigen.xmn3.nsg13_hv_nmos[iavl]
  + @n.xdut.xigen.xmcc.nsg13_hv_pmos[iavl] @n.xdut.xigen.xmdc.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xmoc.nsg13_hv_pmos[ide] @n.xdut.xigen.xs0.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xs1.nsg13_hv_pmos[ide] @n.xdut.xigen.xs2.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xmco.nsg13_hv_pmos[iavl] @n.xdut.xigen.xmcv.nsg13_hv_pmos[iavl]
  + @n.xdut.xigen.xmcv.nsg13_hv_pmos[ide]
  + @n.xdut.xigen.xmp2.nsg13_hv_pmos[ide] @n.xdut.xigen.xmo1.nsg13_hv_nmos[ide]
  + @n.xdut.xigen.xmo2.nsg13_hv_nmos[ide] @n.xdut.xcap.xmka.nsg13_hv_nmos[ide]
  + @n.xdut.xcap.xmkb.nsg13_hv_nmos[ide]
end
.endc
.end
