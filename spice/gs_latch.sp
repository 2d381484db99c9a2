* gs_latch: SR latch with dominant reset and bank phase drivers

.subckt gs_latch VDD VSS ca cb rst ph phb ck_hv

* q = nor(cb, rst, qb)
XMQP1 q1 cb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQP2 q2 rst q1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQP3 q qb q2 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN1 q cb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN2 q rst VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN3 q qb VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* qb = nor(ca, q)
XMBP1 b1 ca VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP2 qb q b1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN1 qb ca VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN2 qb q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delayed copy qd, long channels set a few tens of ns
XMD1N n1 q VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1P n1 q VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2N qd n1 VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2P qd n1 VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phb = q or qd or rst
XMOP1 o1 q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP2 o2 qd o1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP3 phbn rst o2 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON1 phbn q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON2 phbn qd VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON3 phbn rst VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBN phb phbn VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBP phb phbn VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ph = nand(q, qd)
XMAP1 ph q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAP2 ph qd VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN1 ph q a1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN2 a1 qd VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
XMC1N qn q VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1P qn q VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2N ck_hv qn VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2P ck_hv qn VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gs_latch
