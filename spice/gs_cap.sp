* gs_cap: two capacitor banks with binary trim, steering and clamps

.subckt gs_cap VDD VSS ich ph phb rst trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 va vb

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

* bank trim latch clocks, latcha = nand(ph, not rst), latchb = nand(phb, not rst)
* A bank's latches are transparent while it is clamped and in reset, and close on the edge of ph
* or phb that follows the flip of gs_latch, before CLK moves and about 20 ns before the clamp
* lets go. A TRIM change launched by a CLK edge then reaches only the bank just clamped.
XMRSN rstb rst VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMRSP rstb rst VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic
XMLAP1 latcha ph VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens 14 pass gates
XMLAP2 latcha rstb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens 14 pass gates
XMLAN1 latcha ph lstacka VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closes within a few ns
XMLAN2 lstacka rstb VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closes within a few ns
XMLBP1 latchb phb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens 14 pass gates
XMLBP2 latchb rstb VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens 14 pass gates
XMLBN1 latchb phb lstackb VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closes within a few ns
XMLBN2 lstackb rstb VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closes within a few ns

* trim complements
* An off trim capacitor has its bottom plate tied to its ramp node instead of left floating, so it
* holds no charge, takes no negative swing when the bank is clamped, and leaves no node without a
* DC path. The tie's gate is latched too: with only the switch latched, a code change during the
* ramp would turn the tie on beside a closed switch and short the ramp.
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
XCFA va VSS cap_cmim w=6.91u l=6.91u m=86 $ fixed part, 86 units; ten places of the array stay spare
XCTA va VSS cap_cmim w=5.31u l=5.31u $ centres code 64 at 32.27 kHz in the whole circuit
XC6A va a6 cap_cmim w=6.91u l=6.91u m=64 $ unit 72.7 fF
XMT6A a6 s6a VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 kohm, tau 4 ns with 4.7 pF
XMR6A a6 r6a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS6A s6a latcha trim_hv6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR6A r6a latcha tb6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC5A va a5 cap_cmim w=6.91u l=6.91u m=32 $ unit 72.7 fF
XMT5A a5 s5a VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.6 kohm, tau 4 ns with 2.3 pF
XMR5A a5 r5a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS5A s5a latcha trim_hv5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR5A r5a latcha tb5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC4A va a4 cap_cmim w=6.91u l=6.91u m=16 $ unit 72.7 fF
XMT4A a4 s4a VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR4A a4 r4a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS4A s4a latcha trim_hv4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR4A r4a latcha tb4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC3A va a3 cap_cmim w=6.91u l=6.91u m=8 $ unit 72.7 fF
XMT3A a3 s3a VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR3A a3 r3a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS3A s3a latcha trim_hv3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR3A r3a latcha tb3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC2A va a2 cap_cmim w=6.91u l=6.91u m=4 $ unit 72.7 fF
XMT2A a2 s2a VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR2A a2 r2a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS2A s2a latcha trim_hv2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR2A r2a latcha tb2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC1A va a1 cap_cmim w=6.91u l=6.91u m=2 $ unit 72.7 fF
XMT1A a1 s1a VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR1A a1 r1a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS1A s1a latcha trim_hv1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR1A r1a latcha tb1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC0A va a0 cap_cmim w=6.91u l=6.91u $ unit 72.7 fF
XMT0A a0 s0a VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR0A a0 r0a va VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS0A s0a latcha trim_hv0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR0A r0a latcha tb0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate

* bank B
XMSB ich phb vb VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ little channel charge onto ich
XMKB vb clampb VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 kohm, old bank gone in 5 ns
XCFB vb VSS cap_cmim w=6.91u l=6.91u m=86 $ fixed part, 86 units; ten places of the array stay spare
XCTB vb VSS cap_cmim w=5.31u l=5.31u $ centres code 64 at 32.27 kHz in the whole circuit
XC6B vb b6 cap_cmim w=6.91u l=6.91u m=64 $ unit 72.7 fF
XMT6B b6 s6b VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 kohm, tau 4 ns with 4.7 pF
XMR6B b6 r6b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS6B s6b latchb trim_hv6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR6B r6b latchb tb6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC5B vb b5 cap_cmim w=6.91u l=6.91u m=32 $ unit 72.7 fF
XMT5B b5 s5b VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.6 kohm, tau 4 ns with 2.3 pF
XMR5B b5 r5b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS5B s5b latchb trim_hv5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR5B r5b latchb tb5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC4B vb b4 cap_cmim w=6.91u l=6.91u m=16 $ unit 72.7 fF
XMT4B b4 s4b VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR4B b4 r4b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS4B s4b latchb trim_hv4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR4B r4b latchb tb4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC3B vb b3 cap_cmim w=6.91u l=6.91u m=8 $ unit 72.7 fF
XMT3B b3 s3b VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR3B b3 r3b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS3B s3b latchb trim_hv3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR3B r3b latchb tb3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC2B vb b2 cap_cmim w=6.91u l=6.91u m=4 $ unit 72.7 fF
XMT2B b2 s2b VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR2B b2 r2b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS2B s2b latchb trim_hv2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR2B r2b latchb tb2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC1B vb b1 cap_cmim w=6.91u l=6.91u m=2 $ unit 72.7 fF
XMT1B b1 s1b VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR1B b1 r1b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS1B s1b latchb trim_hv1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR1B r1b latchb tb1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate
XC0B vb b0 cap_cmim w=6.91u l=6.91u $ unit 72.7 fF
XMT0B b0 s0b VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau under 4 ns, minimum leakage
XMR0B b0 r0b vb VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties the off plate to the ramp, static
XMLS0B s0b latchb trim_hv0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the switch gate
XMLR0B r0b latchb tb0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dynamic latch on the tie gate

.ends gs_cap
