* test, extracted
.subckt test in out tank gate bit vdd vss
X0 in gate out vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X1 out gate in vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.13u pre_layout=0 rfmode=1
X2 tank gate vss vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=7u l=0.13u pre_layout=0 rfmode=1
X3 bit_n bit vdd vdd sg13_lv_pmos ad=4p pd=26u as=4p ps=26u w=13u l=0.13u pre_layout=0
X4 in gate out vss sg13_lv_nmos ad=100p pd=200u as=300p ps=400u w=5u l=0.13u pre_layout=0 rfmode=1
X5 vss gate tank vss sg13_lv_nmos ad=2p pd=2u as=1p ps=1u w=7u l=0.13u pre_layout=0 rfmode=1
Cw0 in out 1.4e-14
Cw1 tank vss 4.5e-15
.ends test
