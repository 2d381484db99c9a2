* gs_cap: two capacitor banks with binary trim, steering and clamps

.subckt gs_cap VDD VSS ich ph phb trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 va vb

* clamp logic, clampa = nand(ph, not phb), clampb = nand(phb, not ph)
* The pull-downs are weak on purpose. The release edge then takes about 30 ns, so the old
* bank's steering is open well before the new bank lets go, and the clamp injects little charge.
XMIAN phn ph VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMIAP phn ph VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMIBN phbn phb VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMIBP phbn phb VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic

XMCAP1 clampa ph VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamps within a few ns
XMCAP2 clampa phbn VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamps within a few ns
XMCAN1 clampa ph stacka VSS sg13_hv_nmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow release; at 18 um the ramp ran 0.5 mV before the 10 % gate level at ss, 85 C
XMCAN2 stacka phbn VSS VSS sg13_hv_nmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow release; at 18 um the ramp ran 0.5 mV before the 10 % gate level at ss, 85 C

XMCBP1 clampb phb VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamps within a few ns
XMCBP2 clampb phn VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamps within a few ns
XMCBN1 clampb phb stackb VSS sg13_hv_nmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow release; at 18 um the ramp ran 0.5 mV before the 10 % gate level at ss, 85 C
XMCBN2 stackb phn VSS VSS sg13_hv_nmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow release; at 18 um the ramp ran 0.5 mV before the 10 % gate level at ss, 85 C

* trim complements
* An off trim capacitor has its bottom plate tied to its ramp node instead of left floating, so it
* holds no charge, takes no negative swing when the bank is clamped, and leaves no node without a
* DC path.
XMI6N tb6 trim_hv6 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI6P tb6 trim_hv6 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI5N tb5 trim_hv5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI5P tb5 trim_hv5 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI4N tb4 trim_hv4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI4P tb4 trim_hv4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI3N tb3 trim_hv3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI3P tb3 trim_hv3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI2N tb2 trim_hv2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI2P tb2 trim_hv2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI1N tb1 trim_hv1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI1P tb1 trim_hv1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI0N tb0 trim_hv0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMI0P tb0 trim_hv0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic

* bank A
XMSA ich ph va VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ little channel charge onto ich
XMKA va clampa VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 kohm, old bank gone in 5 ns
XCFA va VSS cap_cmim w=6.91u l=6.91u m=95 $ fixed part, 95 units
XCTA va VSS cap_cmim w=5.31u l=5.31u $ centres code 64 at 32.27 kHz in the whole circuit
XC6A va a6 cap_cmim w=6.91u l=6.91u m=64 $ unit 72.7 fF
XMT6A a6 trim_hv6 VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 kohm, tau 4 ns with 4.7 pF
XMR6A a6 tb6 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC5A va a5 cap_cmim w=6.91u l=6.91u m=32 $ unit 72.7 fF
XMT5A a5 trim_hv5 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.6 kohm, tau 4 ns with 2.3 pF
XMR5A a5 tb5 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC4A va a4 cap_cmim w=6.91u l=6.91u m=16 $ unit 72.7 fF
XMT4A a4 trim_hv4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR4A a4 tb4 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC3A va a3 cap_cmim w=6.91u l=6.91u m=8 $ unit 72.7 fF
XMT3A a3 trim_hv3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR3A a3 tb3 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC2A va a2 cap_cmim w=6.91u l=6.91u m=4 $ unit 72.7 fF
XMT2A a2 trim_hv2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR2A a2 tb2 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC1A va a1 cap_cmim w=6.91u l=6.91u m=2 $ unit 72.7 fF
XMT1A a1 trim_hv1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR1A a1 tb1 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC0A va a0 cap_cmim w=6.91u l=6.91u $ unit 72.7 fF
XMT0A a0 trim_hv0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR0A a0 tb0 va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static

* bank B
XMSB ich phb vb VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ little channel charge onto ich
XMKB vb clampb VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 kohm, old bank gone in 5 ns
XCFB vb VSS cap_cmim w=6.91u l=6.91u m=95 $ fixed part, 95 units
XCTB vb VSS cap_cmim w=5.31u l=5.31u $ centres code 64 at 32.27 kHz in the whole circuit
XC6B vb b6 cap_cmim w=6.91u l=6.91u m=64 $ unit 72.7 fF
XMT6B b6 trim_hv6 VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 kohm, tau 4 ns with 4.7 pF
XMR6B b6 tb6 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC5B vb b5 cap_cmim w=6.91u l=6.91u m=32 $ unit 72.7 fF
XMT5B b5 trim_hv5 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.6 kohm, tau 4 ns with 2.3 pF
XMR5B b5 tb5 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC4B vb b4 cap_cmim w=6.91u l=6.91u m=16 $ unit 72.7 fF
XMT4B b4 trim_hv4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR4B b4 tb4 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC3B vb b3 cap_cmim w=6.91u l=6.91u m=8 $ unit 72.7 fF
XMT3B b3 trim_hv3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR3B b3 tb3 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC2B vb b2 cap_cmim w=6.91u l=6.91u m=4 $ unit 72.7 fF
XMT2B b2 trim_hv2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR2B b2 tb2 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC1B vb b1 cap_cmim w=6.91u l=6.91u m=2 $ unit 72.7 fF
XMT1B b1 trim_hv1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR1B b1 tb1 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XC0B vb b0 cap_cmim w=6.91u l=6.91u $ unit 72.7 fF
XMT0B b0 trim_hv0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR0B b0 tb0 vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static

* wire load: ramp node with top plates and comparator wiring, bottom plates about
* 1% of their capacitor plus the switch wiring, and the steering node
XWA va VSS cparasitic c=50f
XW6A a6 VSS cparasitic c=47.5f
XW5A a5 VSS cparasitic c=24.3f
XW4A a4 VSS cparasitic c=12.6f
XW3A a3 VSS cparasitic c=6.82f
XW2A a2 VSS cparasitic c=3.91f
XW1A a1 VSS cparasitic c=2.45f
XW0A a0 VSS cparasitic c=1.73f
XWB vb VSS cparasitic c=50f
XW6B b6 VSS cparasitic c=47.5f
XW5B b5 VSS cparasitic c=24.3f
XW4B b4 VSS cparasitic c=12.6f
XW3B b3 VSS cparasitic c=6.82f
XW2B b2 VSS cparasitic c=3.91f
XW1B b1 VSS cparasitic c=2.45f
XW0B b0 VSS cparasitic c=1.73f
XWICH ich VSS cparasitic c=20f

.ends gs_cap
