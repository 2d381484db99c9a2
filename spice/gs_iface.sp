.subckt gs_iface VDD VDDL VSS EN TC2 TC1 TC0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibg ck_hv en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 rst CLK
XM1 en_hv EN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
