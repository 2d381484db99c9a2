dummy
XI VDD VDDL 0 EN TC2 TC1 TC0 T6 T5 T4 T3 T2 T1 T0 ibg ck en enb tc2 tc1 tc0 t6 t5 t4 t3 t2 t1 t0 rst CLK gs_iface
V1 VDD 0 {vdd}
.control
op
echo "x = 1"
.endc
.end
