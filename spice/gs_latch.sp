* gs_latch: SR latch with dominant reset and bank phase drivers

.subckt gs_latch VDD VSS ca cb rst ph phb ck_hv

* q = nor(cb, rst, qb)
XMQP1 q1 cb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3-stack, twice the NMOS width
XMQP2 q2 rst q1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3-stack, twice the NMOS width
XMQP3 q qb q2 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3-stack, twice the NMOS width
XMQN1 q cb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMQN2 q rst VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMQN3 q qb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic

* qb = nor(ca, q)
XMBP1 b1 ca VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2-stack
XMBP2 qb q b1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2-stack
XMBN1 qb ca VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMBN2 qb q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic

* Delayed copy qd, about 20 ns at tt. The old bank is clamped during this overlap,
* and its charge must be gone from the steering node before the new bank is released.
* An RC sets the delay, since the inverter trips near VDD/2 and the delay then hardly moves
* with VDD. With a weak MOS pull-down the gap from comparator output to the next ramp was
* 15 ns shorter at 3.6 V than at 3.0 V, 0.1 % of f.
XMD1N n1d q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic, fast beside the RC
XMD1P n1d q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small logic, fast beside the RC
XRD n1d n1 VSS rhigh w=0.5u l=89u b=0 $ 263 kohm, RC sets the delay, nearly free of VDD
XCD n1 VSS cap_cmim w=8.5u l=8.5u $ 110 fF delay load
XMD2N qd n1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMD2P qd n1 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small logic

* phb = q or qd or rst
XMOP1 o1 q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3-stack
XMOP2 o2 qd o1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3-stack
XMOP3 phbn rst o2 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3-stack
XMON1 phbn q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMON2 phbn qd VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMON3 phbn rst VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMPBN phb phbn VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives a few gates in gs_cap
XMPBP phb phbn VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a few gates in gs_cap

* ph = nand(q, qd)
XMAP1 ph q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a few gates in gs_cap
XMAP2 ph qd VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a few gates in gs_cap
XMAN1 ph q a1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2-stack
XMAN2 a1 qd VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2-stack

* output buffer, keeps the down-shifter load off q
XMC1N qn q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMC1P qn q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small logic
XMC2N ck_hv qn VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one inverter of load
XMC2P ck_hv qn VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one inverter of load

.ends gs_latch
