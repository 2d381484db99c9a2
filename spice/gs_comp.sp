* gs_comp: two-stage ramp comparator, out high when inp > inn

.subckt gs_comp VDD VSS en_hv inp inn ibias out

* enable
XMEN enb en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en_hv VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFF ibias en_hv VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHOLD d2 enb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPULL s2 en_hv VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias mirror, 0.1 uA a unit
XMB ibias ibias VDD VDD sg13_hv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT tail ibias VDD VDD sg13_hv_pmos w=1u l=10u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, weak inversion; 32 um2 each for offset
XM1 d1 inp tail tail sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 d2 inn tail tail sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load; long L keeps its gm low, so its offset counts little
XM3 d1 d1 VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 d2 d1 VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
XM5 s2 d2 VSS VSS sg13_hv_nmos w=0.5u l=10u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 s2 ibias VDD VDD sg13_hv_pmos w=1u l=10u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
XMON out s2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOP out s2 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XW1 d2 VSS cparasitic c=2f
XW2 s2 VSS cparasitic c=2f
XW3 tail VSS cparasitic c=5f

.ends gs_comp
