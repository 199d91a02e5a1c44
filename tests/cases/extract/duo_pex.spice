* duo as klayout-pex writes it: flat, one device per finger, inner nets named $N, ports in its own order
.SUBCKT duo vss top y a vdd
X$1 \$5 a \$7 vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$2 \$7 a \$5 vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13
+ ps=2.38e-06 pd=4.68e-06
X$3 \$7 vdd vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$4 \$5 a vdd vdd sg13_lv_pmos w=3e-06 l=1.3e-07 as=1.02e-12 ad=5.7e-13
+ ps=6.68e-06 pd=3.38e-06
X$5 vdd a \$5 vdd sg13_lv_pmos w=3e-06 l=1.3e-07 as=5.7e-13 ad=1.02e-12
+ ps=3.38e-06 pd=6.68e-06
X$6 y \$5 \$8 vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
+ ps=4.68e-06 pd=2.38e-06
X$7 \$8 \$5 y vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13
+ ps=2.38e-06 pd=4.68e-06
X$8 \$8 vdd vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$9 y \$5 vdd vdd sg13_lv_pmos w=3e-06 l=1.3e-07 as=1.02e-12 ad=5.7e-13
+ ps=6.68e-06 pd=3.38e-06
X$10 vdd \$5 y vdd sg13_lv_pmos w=3e-06 l=1.3e-07 as=5.7e-13 ad=1.02e-12
+ ps=3.38e-06 pd=6.68e-06
X$11 top y cap_cmim w=5e-06 l=5e-06 m=1
Cext_1 \$5 y 1.5f
Cext_2 \$5 vss 0.75f
Cext_3 vss \$5 0.25f
Cext_4 a vdd 0.5f
Cext_5 y y 0.2f
Cext_6 top vss 0.3f
Cext_7 \$7 vss 0.4f
Cext_8 \$8 y 0.35f
.ENDS duo
