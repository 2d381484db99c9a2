* gs_iface: pin level shifters, internal enable, bias-good delay and clock down-shifter

.subckt gs_iface VDD VDDL VSS EN TC2 TC1 TC0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibg ck_hv en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 rst CLK

* Up-shifters
* The second pull-down has its gate on VDDL and its source on the pin, so it conducts only
* while the pin is low and no VDDL inverter is needed. The load PMOS are weak enough for the
* pull-downs to win with 1.08 V of gate drive against 3.6 V on the loads at -40 C, sf.

* EN
XMen_pd en_x EN VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ beats the load at 1.08 V gate drive; 0.6 um cuts the DIBL leakage
XMen_pg en_y VDDL EN VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ mirror of the pull-down
XMen_la en_x en_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long and narrow: weak load at 3.6 V, fs
XMen_lb en_y en_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long and narrow: weak load at 3.6 V, fs
XMen_n1 ensb en_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMen_p1 ensb en_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMen_n2 ens ensb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, drives a few gates
XMen_p2 ens ensb VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, drives a few gates

* TC2
XMtc2_pd tc2_x TC2 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtc2_pg tc2_y VDDL TC2 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtc2_la tc2_x tc2_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtc2_lb tc2_y tc2_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtc2_n1 tc2_z tc2_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtc2_p1 tc2_z tc2_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtc2_n2 tc_hv2 tc2_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtc2_p2 tc_hv2 tc2_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtc2 tc_hv2 VSS cparasitic c=20f

* TC1
XMtc1_pd tc1_x TC1 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtc1_pg tc1_y VDDL TC1 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtc1_la tc1_x tc1_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtc1_lb tc1_y tc1_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtc1_n1 tc1_z tc1_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtc1_p1 tc1_z tc1_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtc1_n2 tc_hv1 tc1_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtc1_p2 tc_hv1 tc1_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtc1 tc_hv1 VSS cparasitic c=20f

* TC0
XMtc0_pd tc0_x TC0 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtc0_pg tc0_y VDDL TC0 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtc0_la tc0_x tc0_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtc0_lb tc0_y tc0_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtc0_n1 tc0_z tc0_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtc0_p1 tc0_z tc0_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtc0_n2 tc_hv0 tc0_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtc0_p2 tc_hv0 tc0_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtc0 tc_hv0 VSS cparasitic c=20f

* TRIM6
XMtrim6_pd trim6_x TRIM6 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim6_pg trim6_y VDDL TRIM6 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim6_la trim6_x trim6_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim6_lb trim6_y trim6_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim6_n1 trim6_z trim6_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim6_p1 trim6_z trim6_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim6_n2 trim_hv6 trim6_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim6_p2 trim_hv6 trim6_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim6 trim_hv6 VSS cparasitic c=20f

* TRIM5
XMtrim5_pd trim5_x TRIM5 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim5_pg trim5_y VDDL TRIM5 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim5_la trim5_x trim5_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim5_lb trim5_y trim5_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim5_n1 trim5_z trim5_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim5_p1 trim5_z trim5_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim5_n2 trim_hv5 trim5_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim5_p2 trim_hv5 trim5_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim5 trim_hv5 VSS cparasitic c=20f

* TRIM4
XMtrim4_pd trim4_x TRIM4 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim4_pg trim4_y VDDL TRIM4 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim4_la trim4_x trim4_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim4_lb trim4_y trim4_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim4_n1 trim4_z trim4_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim4_p1 trim4_z trim4_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim4_n2 trim_hv4 trim4_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim4_p2 trim_hv4 trim4_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim4 trim_hv4 VSS cparasitic c=20f

* TRIM3
XMtrim3_pd trim3_x TRIM3 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim3_pg trim3_y VDDL TRIM3 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim3_la trim3_x trim3_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim3_lb trim3_y trim3_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim3_n1 trim3_z trim3_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim3_p1 trim3_z trim3_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim3_n2 trim_hv3 trim3_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim3_p2 trim_hv3 trim3_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim3 trim_hv3 VSS cparasitic c=20f

* TRIM2
XMtrim2_pd trim2_x TRIM2 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim2_pg trim2_y VDDL TRIM2 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim2_la trim2_x trim2_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim2_lb trim2_y trim2_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim2_n1 trim2_z trim2_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim2_p1 trim2_z trim2_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim2_n2 trim_hv2 trim2_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim2_p2 trim_hv2 trim2_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim2 trim_hv2 VSS cparasitic c=20f

* TRIM1
XMtrim1_pd trim1_x TRIM1 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim1_pg trim1_y VDDL TRIM1 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim1_la trim1_x trim1_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim1_lb trim1_y trim1_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim1_n1 trim1_z trim1_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim1_p1 trim1_z trim1_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim1_n2 trim_hv1 trim1_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim1_p2 trim_hv1 trim1_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim1 trim_hv1 VSS cparasitic c=20f

* TRIM0
XMtrim0_pd trim0_x TRIM0 VSS VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim0_pg trim0_y VDDL TRIM0 VSS sg13_hv_nmos w=5u l=0.6u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ as EN
XMtrim0_la trim0_x trim0_y VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim0_lb trim0_y trim0_x VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as EN
XMtrim0_n1 trim0_z trim0_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on the shifter
XMtrim0_p1 trim0_z trim0_y VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum, light load on the shifter
XMtrim0_n2 trim_hv0 trim0_z VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch gates in the next block
XMtrim0_p2 trim_hv0 trim0_z VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch gates in the next block
Xwtrim0 trim_hv0 VSS cparasitic c=20f

* Clock phases for the enable flop
XMck_n1 ckb ck_hv VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMck_p1 ckb ck_hv VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMck_n2 cki ckb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMck_p2 cki ckb VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum

* Enable flop
* Falling-edge master-slave flop on ck_hv with D = ens. Asynchronous set and clear agree with D
* (set needs ens high, clear needs ens low), so they never fight a transparent latch.
* Master, transparent while ck_hv is high
XMm_tn ens cki ma VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMm_tp ens ckb ma VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMm_fn mfb ckb ma VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMm_fp mfb cki ma VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMm_1na mb ma VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMm_1nb mb set VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMm_1pa m1 ma VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMm_1pb mb set m1 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMm_2na mfb mb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMm_2nb mfb clr VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMm_2pa m2 mb VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMm_2pb mfb clr m2 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum

* Slave, transparent while ck_hv is low
XMs_tn mb ckb sb VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMs_tp mb cki sb VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMs_fn sfb cki sb VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMs_fp sfb ckb sb VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMs_1na q sb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMs_1nb q clr VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMs_1pa s1 sb VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMs_1pb q clr s1 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMs_2na sfb q VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMs_2nb sfb set VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMs_2pa s2 q VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMs_2pb sfb set s2 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum

* Set and clear
* set = ens and dis and rst: a rise of EN passes at once, but only after the bias-good node
* has been fully discharged and the latch reset. clr = (rst or timeout) and not ens.
XMst_na set ensb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMst_nb set disb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMst_nc set rstb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMst_pa st1 ensb VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three in series
XMst_pb st2 disb st1 VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three in series
XMst_pc set rstb st2 VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three in series
XMcl_na clr rstb cl2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ two in series
XMcl_nc cl2 tob VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ two in series
XMcl_nb clr ens VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMcl_pa cl1 rstb VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMcl_pc cl1 tob VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMcl_pb clr ens cl1 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum

* Enable outputs
XMeb_n enb_hv q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gates across the core
XMeb_p enb_hv q VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gates across the core
XMe_n en_hv enb_hv VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gates across the core
XMe_p en_hv enb_hv VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gates across the core
Xwen en_hv VSS cparasitic c=30f
Xwenb enb_hv VSS cparasitic c=30f

* Bias-good
XCbg bg VSS cap_cmim w=32u l=32u  $ sets the 21 us delay with 0.1 uA
XMbg_dis bg enb_hv VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ below 50 mV well before the hold ends
XMbg_ser bg wait ibg VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drop under 0.1 V at 0.1 uA

* Entry timeout
* While EN is low and the internal enable still waits for a fall of ck_hv, the bias-good
* current is steered from bg (which holds its charge) into the timer mirror. One timer node
* runs while ck_hv is high and the other while it is low, and each is recharged in the other
* phase. A running clock therefore restarts the count every half-period, and only a clock that
* has stopped lets a node fall far enough to clear the enable flop, 0.6 to 1.2 T after EN fell.
XMw_na wait ens VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMw_nb wait enb_hv VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMw_pa w1 ens VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMw_pb wait enb_hv w1 VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMw_n2 waitb wait VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMw_p2 waitb wait VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMt_sw tref waitb ibg VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ steers ibg while waiting
XMt_ref tref tref VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ ibg diode, about 0.1 uA at tt
XMt_off tref waitb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds the mirror off

* Timer of the high phase
XMth_pw tmh wait VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ recharges when not waiting
XMth_pc tmh cki VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ recharges while ck_hv is low
XMth_sw tmh cki tsh VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMth_out tsh tref VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a quarter of ibg, same width as the diode
XCth tmh VSS cap_cmim w=11.6u l=11.6u  $ 0.2 pF, about 25 us to the trip at tt

* Timer of the low phase
XMtl_pw tml wait VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ recharges when not waiting
XMtl_pc tml ckb VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ recharges while ck_hv is high
XMtl_sw tml ckb tsl VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMtl_out tsl tref VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as the high phase
XCtl tml VSS cap_cmim w=11.6u l=11.6u  $ as the high phase

* Timer detector
* The first stage holds tdet low while both timer nodes are high, against a PMOS copy of a few
* nA, and lets it rise once one node has fallen to about 0.4 V. It therefore never draws more
* than that copy while a node falls slowly. The second stage is starved the same way, and the
* feedback pair pulls tdet to VDD as soon as tob starts to fall, so tob falls in a few ns.
XMtb_n tbias tref VSS VSS sg13_hv_nmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ an eighth of ibg
XMtb_p tbias tbias VDD VDD sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ load diode
XMtd_h tdet tmh td1 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ trips near 0.4 V at a few nA
XMtd_l td1 tml VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ trips near 0.4 V at a few nA
XMtd_ld tdet tbias VDD VDD sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ a quarter of the diode, 3 nA at tt
XMtd_r tdet waitb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ clears the detector when not waiting
XMto_n tob tdet VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMto_ld tob tbias VDD VDD sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as the first stage
XMto_r tob wait VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ sets tob when not waiting
XMtf_a tfb tob VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMtf_b tdet waitb tfb VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ feedback only while waiting

* Reset detector
* The first inverter sees the 67 mV/us ramp during wake, so both devices are long to keep the
* crowbar current small. Equal sizes put the threshold near 1.3 V.
XMr1_n r1 bg VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ threshold and crowbar limit
XMr1_p r1 bg VDD VDD sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ threshold and crowbar limit
XMr2_n rstb r1 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long: slow input edge
XMr2_p rstb r1 VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long: slow input edge
XMr3_n rst rstb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives the latch reset
XMr3_p rst rstb VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the latch reset
Xwrst rst VSS cparasitic c=20f

* Discharged detector
* dis = not(bg or en_hv), with a strong NMOS and a weak PMOS, so dis rises only once bg is
* below about one NMOS threshold. Gating by en_hv keeps it off during wake.
XMd_na dis bg VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ strong: low threshold
XMd_nb dis en_hv VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMd_pa d1 en_hv VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
XMd_pb dis bg d1 VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak: low threshold
XMd_n2 disb dis VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMd_p2 disb dis VDD VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum

* Down-shifter
XMdh_n ckl ck_hv VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMdh_p ckl ck_hv VDDL VDDL sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only 1.08 V of gate drive
XMdl_n CLK ckl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small: on in power-down, gate leakage goes with area
XMdl_p CLK ckl VDDL VDDL sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long: off in power-down
Xwck ck_hv VSS cparasitic c=20f
Xwclk CLK VSS cparasitic c=30f

.ends gs_iface
