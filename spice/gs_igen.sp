* placeholder
.subckt gs_igen VDD VSS en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth
R1 VDD VSS 1meg
.ends gs_igen
