.subckt test in out gate vss
X0 in gate out vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5x l=0.13u rfmode=1
.ends test
