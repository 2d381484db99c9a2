* two-finger MP1 of a drawn loop, one finger drawn drain-first and one source-first
.subckt gs_igen VDD VSS vgp sp1 sp2
X0 sp1 vgp VDD VDD sg13_hv_pmos w=2u l=4u
X1 VDD vgp sp1 VDD sg13_hv_pmos
+ w=2u l=4u
X2 sp2 vgp VDD VDD sg13_hv_pmos w=4u l=4u
X3 sp1 vcp VDD VDD sg13_hv_pmos w=1u l=1u
C0 vgp VSS 2f
.ends gs_igen
.subckt other VDD vgp sp1
X0 sp1 vgp VDD VDD sg13_hv_pmos w=2u l=4u
.ends other
