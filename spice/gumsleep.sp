* gumsleep top level
.subckt gumsleep VDD VDDL VSS EN TC2 TC1 TC0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK

Xiface VDD VDDL VSS EN TC2 TC1 TC0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibg ck_hv en_hv enb_hv
+ tc_hv2 tc_hv1 tc_hv0 trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 rst CLK gs_iface

Xigen VDD VSS en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth gs_igen

Xcap VDD VSS ich ph phb trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0 va vb gs_cap

Xcompa VDD VSS en_hv va vth ibc1 ca gs_comp
Xcompb VDD VSS en_hv vb vth ibc2 cb gs_comp

Xlatch VDD VSS ca cb rst ph phb ck_hv gs_latch

* estimated wire loads between blocks
Xw_ich ich VSS cparasitic c=30f
Xw_vth vth VSS cparasitic c=40f
Xw_ibc1 ibc1 VSS cparasitic c=20f
Xw_ibc2 ibc2 VSS cparasitic c=20f
Xw_ibg ibg VSS cparasitic c=20f
Xw_va va VSS cparasitic c=20f
Xw_vb vb VSS cparasitic c=20f
Xw_ck ck_hv VSS cparasitic c=15f

.ends gumsleep
