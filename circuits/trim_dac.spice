.subckt trim_dac rep vn trim0 trim1 trim2 trim3 vdd vss en

* BASE BRANCH
XMB1 sum vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; one unit, about 7 uA at rep, which leaves the aux nearly off at code 0

* BIT 0
XMU0_1 s0 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 1 unit, 10 uA
XMS0_1 sum trim0 s0 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; one switch per unit keeps the drops equal

* BIT 1
XMU1_1 s1 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 2 units, 20 uA
XMU1_2 s1 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMS1_1 sum trim1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS1_2 sum trim1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=1

* BIT 2
XMU2_1 s2 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 4 units, 40 uA
XMU2_2 s2 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU2_3 s2 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU2_4 s2 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMS2_1 sum trim2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS2_2 sum trim2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS2_3 sum trim2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS2_4 sum trim2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1

* BIT 3
XMU3_1 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 8 units, 80 uA
XMU3_2 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU3_3 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU3_4 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU3_5 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU3_6 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU3_7 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMU3_8 s3 vn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMS3_1 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_2 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_3 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_4 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_5 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_6 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_7 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS3_8 sum trim3 s3 vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT MIRROR
XPD1 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1  ; narrow, so sum sits near vn and the units run near 10 uA
XPD2 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD3 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD4 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD5 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD6 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD7 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD8 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD9 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD10 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD11 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD12 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD13 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD14 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD15 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD16 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD17 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD18 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD19 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD20 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD21 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD22 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD23 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPD24 sum sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XCD sum vdd cap_cmim w=30u l=30u  ; 1.35 pF to vdd
XPOFF sum en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; holds the mirror off in power-down
XPO1 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1  ; 16 of 24, about 6.7 uA per code step
XPO2 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO3 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO4 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO5 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO6 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO7 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO8 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO9 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO10 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO11 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO12 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO13 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO14 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO15 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPO16 rep sum vdd vdd sg13_lv_pmos w=2u l=1u ng=1

.ends trim_dac
