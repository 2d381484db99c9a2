* gs_igen: delta-VBE current generator with a ratiometric CTAT threshold

.subckt gs_igen VDD VSS en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth

* PTAT loop mirror, Sooch cascode
XMP2 sp2 vgp VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ W/L 1 so the 1/64 legs stay short
XMC2 vgp vcp sp2 VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ weak inversion, VSG near Vt
XMP1 sp1 vgp VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ copy of MP2
XMC1 vgn vcp sp1 VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ copy of MC2
XCP VDD vgp cap_cmim w=18u l=18u                                                      $ 0.5 pF, dominant pole, follows VDD steps

* NMOS pair forces qa onto pb
* MN2's drain is vgp, which follows VDD, and MN1's is vgn, which does not. Drain-induced
* barrier lowering in MN2 then offsets pb from qa and moves I_P with VDD: 1.0 % from 3.0 to
* 3.6 V at L = 4 um, 0.46 % at 8 um.
XMN1 vgn vgn qa VSS sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ weak inversion at 0.2 uA, 0.4 mV pair sigma
XMN2 vgp vgn pb VSS sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u    $ matched to MN1; 8 um halves the DIBL of its VDD-following drain

* npn pair, 3x3 common centroid
* Q1 sits in the middle and Q2 is eight Nx=1 units around it. Unit instances match the drawn
* array and give every unit its own mismatch draw. Self-heating is off because 0.15 uW
* warms a unit by about 2 mK.
XQ1 qa qa VSS VSS npn13G2 Nx=1 selft=0                                                $ one unit at I_P
XQ2a qb qb VSS VSS npn13G2 Nx=1 selft=0                                               $ eight units at I_P/8
XQ2b qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2c qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2d qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2e qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2f qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2g qb qb VSS VSS npn13G2 Nx=1 selft=0
XQ2h qb qb VSS VSS npn13G2 Nx=1 selft=0

* R_P, six units interdigitated with R_C
XRP1 pb rp1 VSS rppd w=1u l=174u b=0                                                  $ 44.8 kohm unit, 269 kohm in all
XRP2 rp1 rp2 VSS rppd w=1u l=174u b=0
XRP3 rp2 rp3 VSS rppd w=1u l=174u b=0
XRP4 rp3 rp4 VSS rppd w=1u l=174u b=0
XRP5 rp4 rp5 VSS rppd w=1u l=174u b=0
XRP6 rp5 qb VSS rppd w=1u l=174u b=0

* VBE1 copied onto R_C
XMN3 vgc vgn rc VSS sg13_hv_nmos w=35u l=4u as=11.9p ad=11.9p ps=70.68u pd=70.68u    $ I_C/I_P wider than MN1, same density
XMDC sdc vgc VDD VDD sg13_hv_pmos w=24u l=12u as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ same VSG as MP2 so one vcp fits, 0.5 % pair sigma
XMCC vgc vcp sdc VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ narrow for Vds margin of its own at ff_hot

* R_C, ten units above the vth tap and thirty below (k = 0.75)
XRC01 rc rc1 VSS rppd w=1u l=174u b=0   $ 44.8 kohm unit, same width as R_P so they track
XRC02 rc1 rc2 VSS rppd w=1u l=174u b=0
XRC03 rc2 rc3 VSS rppd w=1u l=174u b=0
XRC04 rc3 rc4 VSS rppd w=1u l=174u b=0
XRC05 rc4 rc5 VSS rppd w=1u l=174u b=0
XRC06 rc5 rc6 VSS rppd w=1u l=174u b=0
XRC07 rc6 rc7 VSS rppd w=1u l=174u b=0
XRC08 rc7 rc8 VSS rppd w=1u l=174u b=0
XRC09 rc8 rc9 VSS rppd w=1u l=174u b=0
XRC10 rc9 vth VSS rppd w=1u l=174u b=0
XRC11 vth rc11 VSS rppd w=1u l=174u b=0
XRC12 rc11 rc12 VSS rppd w=1u l=174u b=0
XRC13 rc12 rc13 VSS rppd w=1u l=174u b=0
XRC14 rc13 rc14 VSS rppd w=1u l=174u b=0
XRC15 rc14 rc15 VSS rppd w=1u l=174u b=0
XRC16 rc15 rc16 VSS rppd w=1u l=174u b=0
XRC17 rc16 rc17 VSS rppd w=1u l=174u b=0
XRC18 rc17 rc18 VSS rppd w=1u l=174u b=0
XRC19 rc18 rc19 VSS rppd w=1u l=174u b=0
XRC20 rc19 rc20 VSS rppd w=1u l=174u b=0
XRC21 rc20 rc21 VSS rppd w=1u l=174u b=0
XRC22 rc21 rc22 VSS rppd w=1u l=174u b=0
XRC23 rc22 rc23 VSS rppd w=1u l=174u b=0
XRC24 rc23 rc24 VSS rppd w=1u l=174u b=0
XRC25 rc24 rc25 VSS rppd w=1u l=174u b=0
XRC26 rc25 rc26 VSS rppd w=1u l=174u b=0
XRC27 rc26 rc27 VSS rppd w=1u l=174u b=0
XRC28 rc27 rc28 VSS rppd w=1u l=174u b=0
XRC29 rc28 rc29 VSS rppd w=1u l=174u b=0
XRC30 rc29 rc30 VSS rppd w=1u l=174u b=0
XRC31 rc30 rc31 VSS rppd w=1u l=174u b=0
XRC32 rc31 rc32 VSS rppd w=1u l=174u b=0
XRC33 rc32 rc33 VSS rppd w=1u l=174u b=0
XRC34 rc33 rc34 VSS rppd w=1u l=174u b=0
XRC35 rc34 rc35 VSS rppd w=1u l=174u b=0
XRC36 rc35 rc36 VSS rppd w=1u l=174u b=0
XRC37 rc36 rc37 VSS rppd w=1u l=174u b=0
XRC38 rc37 rc38 VSS rppd w=1u l=174u b=0
XRC39 rc38 rc39 VSS rppd w=1u l=174u b=0
XRC40 rc39 VSS VSS rppd w=1u l=174u b=0
XCTH vth VSS cap_cmim w=26u l=26u                                                     $ 1 pF, 0.34 us with the tap resistance

* I_ch: CTAT copy (m_C = 1) and switched PTAT legs
* A second cascode on vbn takes half of the drop. With 3.2 V across one device, impact
* ionisation adds 0.05 % to I_ch at ff_hot and moves it with the ramp voltage.
XMOC sum vgc VDD VDD sg13_hv_pmos w=24u l=12u as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ copy of MDC
XL0 l0 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1   $ unit about I_P/58, TC step near 50 ppm/K
XL1a l1 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ two units
XL1b l1 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2a l2 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ four units
XL2b l2 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2c l2 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2d l2 vgp VDD VDD sg13_hv_pmos w=0.5u l=34u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0 sum tcb0 l0 VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ switch, drop negligible at nA
XS1 sum tcb1 l1 VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 sum tcb2 l2 VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCO mid vcp sum VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ copy of MCC, keeps sum at sdc
XMCV ich vbn mid VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ in saturation with ich up to 0.6 V at ss_cold

* TC code inverters
XIP0 tcb0 tc_hv0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static logic, minimum size
XIN0 tcb0 tc_hv0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 tcb1 tc_hv1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN1 tcb1 tc_hv1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 tcb2 tc_hv2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN2 tcb2 tc_hv2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Turnaround to the NMOS rail vbn
XMPB spb vgp VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ copy of MP2, I_P
XMCB vbn vcp spb VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ copy of MC2
XMNB vbn vbn VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ strong inversion for ibc matching

* Comparator bias sinks and bias-good source
XMO1 ibc1 vbn VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ copy of MNB, I_P
XMO2 ibc2 vbn VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ copy of MNB, I_P
XMG ibgs vgp VDD VDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ half of MP2, no cascode so ibg reaches VDD
* The kick pulls vgp to VSS, and the bias-good MIM would then fill in a few hundred ns and
* release the latch long before the loop has settled. ibg is cut while kick is high.
XMGS ibg kick ibgs VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ series switch, drop under 0.1 V

* Cascode bias
* vcp sits a loop-mirror VSG plus one threshold below VDD, so it follows the window of both
* Sooch mirrors over the corners. A single long diode moves the other way with temperature.
XMV vcp vbn VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ copy of MNB, I_P
XMD1 vd1 vd1 VDD VDD sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ replica of MP2
XMD2 vcp vcp vd1 vd1 sg13_hv_pmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u   $ own well, wide: VSG just under Vt

* Start-up
* ready is a capacitor that only a copy of the loop current charges. While it lags VDD the
* NOR raises kick, which pulls vgp and vcp down. Once the loop runs, the copy holds ready at
* VDD with no current. A loop left starved by a kick at low VDD falls behind a rising supply,
* so the kick comes back. enb_hv empties ready and holds kick low in power-down.
XCR ready VSS cap_cmim w=8u l=8u                                                      $ 96 fF against I_P/32
XMSC ready vgp VDD VDD sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ I_P/32 copy, slow enough to let the kick act
XMSR ready enb_hv VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset, long L for low leakage
XNP1 nor1 ready VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NOR, long L limits crowbar on slow ramps
XNP2 kick enb_hv nor1 VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNN1 kick ready VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNN2 kick enb_hv VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 vgp kick VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ kick of some uA into vgp
XMS2 vcp kick VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ opens the cascodes before vbn exists

* Power-down clamps
XPD1 vgp en_hv VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum, only holds gates
XPD2 vgc en_hv VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD3 vcp en_hv VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND1 vgn enb_hv VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND2 vbn enb_hv VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends gs_igen
