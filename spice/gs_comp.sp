* gs_comp: two-stage ramp comparator, out high when inp > inn

.subckt gs_comp VDD VSS en_hv inp inn ibias out

* enable
XMEN enb en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMEP enb en_hv VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMOFF ibias en_hv VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the mirror gate
XMNOFF nbias enb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the mirror gate
XMPULL o2 en_hv VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds o2, little load

* bias mirrors
XMB ibias ibias VDD VDD sg13_hv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA a unit, long for matching
XMT tail ibias VDD VDD sg13_hv_pmos w=1u l=10u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA tail
XMR nbias ibias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA into the NMOS reference
XMNR nbias nbias VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS unit, long for matching
XMT2 tail2 nbias VSS VSS sg13_hv_nmos w=1u l=10u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA second tail

* preamp
* The pair's bulk is on VDD: body effect lifts the tail and gives the pair its drain
* headroom over the diode loads at 0.46 V input. The loads are short enough that the pair is
* saturated from 0 V input as well. With 16 um loads it sat in triode at the foot of each ramp
* at 3.0 V, and its gate charge, taken from the ramp, then moved with VDD through the body effect.
XM1 d1 inp tail VDD sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion for gm, 40 um2 for offset
XM2 d2 inn tail VDD sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion for gm, 40 um2 for offset
XM3 d1 d1 VSS VSS sg13_hv_nmos w=0.4u l=8u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low gm for gain, low enough VGS for the pair's headroom
XM4 d2 d2 VSS VSS sg13_hv_nmos w=0.4u l=8u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low gm for gain, low enough VGS for the pair's headroom

* Keep-alive of about 10 nA a side. Without it the overdriven diode floats, which
* slows the recovery and stops the operating point from converging.
XMK1 d1 ibias VDD VDD sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1/10 unit
XMK2 d2 ibias VDD VDD sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1/10 unit

* second stage
XM5 m5 d1 tail2 VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um2, offset divided by the preamp gain
XM6 o2 d2 tail2 VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um2, offset divided by the preamp gain
XM7 m5 m5 VDD VDD sg13_hv_pmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate keeps the mirror pole short
XM8 o2 m5 VDD VDD sg13_hv_pmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain keeps o2 light

* Starved PMOS stage: it trips about |Vgs| below VDD, so o2 swings less than half
* the supply before the output moves.
XM9 o3 o2 VDD VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide for a low |Vgs| at 0.1 uA
XM10 o3 nbias VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA unit copy
XMHOLD o3 enb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds o3 low when disabled

* output buffer
XMI1N o4 o3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI1P o4 o3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI2N out o4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one latch gate
XMI2P out o4 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one latch gate

* wire load
XW1 d1 VSS cparasitic c=2f
XW2 d2 VSS cparasitic c=2f
XW3 o2 VSS cparasitic c=2f
XW4 tail VSS cparasitic c=5f

.ends gs_comp
