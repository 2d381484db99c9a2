gs_igen loop return ratio

* supply, enable and TC pins
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Venb enb_src 0 0
Ren en_src en_hv 1k
Renb enb_src enb_hv 1k
Rtc2 vdd tc_hv2 1k
Rtc1 0 tc_hv1 1k
Rtc0 0 tc_hv0 1k

* loads as in the block bench, with an ammeter on one comparator bias
Vich ich_src 0 dc 0.3
Rich ich ich_src 10k
Vbc1m vdd bc1_top 0
XLB1 ibc1 ibc1 bc1_top bc1_top sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB2 ibc2 ibc2 vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCBG ibg 0 cap_cmim w=29.4u l=29.4u
XMBG ibg vdd 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDUT vdd 0 en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth gs_igen

* MP1 as drawn in layout/gs_igen.tcl
.param mp1_fingers = 2
Vfingers fingers 0 {mp1_fingers}

.control
set noaskquit

* Open the loop at the gate of MP1 in a copy of the cell netlist that signoff wrote, then load
* that copy in place of the original.
shell tclsh $ROOT/benches/loopcut.tcl cells.spice break_cells.spice gs_igen vgp sp1 vgpbreak
shell cp run.sp break_run.sp
shell sed -i -e "/^.control/,/^.endc/d" -e "s/^.include cells.spice/.include break_cells.spice/" break_run.sp
source break_run.sp

let cut = @vcutcount[dc]
let drawn = @vfingers[dc]
echo "cut_devices = $&cut"
if cut ne drawn
  echo "stab: $&cut devices cut, MP1 has $&drawn fingers"
  quit 1
end

op
let ibc = i(vbc1m)
if ibc lt 0.05e-6
  echo "stab: operating point found the zero-current state"
  quit 1
end
ac dec 20 1 1g
let loop = v(xdut.vgp)/v(xdut.vgpbreak)
let mag = abs(loop)
let peak = vecmax(mag)
let dc_db = 20*log10(mag[0])
let phase = 180/pi*cph(loop)
let dc_phase = phase[0]
let margin_db = -20*log10(peak)
echo "t_dc_db = $&dc_db"
echo "t_dc_phase_deg = $&dc_phase"
echo "margin_db = $&margin_db"
.endc

.end
