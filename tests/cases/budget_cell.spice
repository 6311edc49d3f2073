.subckt budget_cell in out vdd vss
XC1 in mid cap_cmim w=45u l=30u                 ; w=99u in a comment is not read
XL1 mid vss lumped_inductor l=3n
XCw mid vss cparasitic c=60f
XM1 out in mid vss sg13_lv_nmos w=30u l=0.13u ng=15 m=24 rfmode=1
XM2 out in mid vss sg13_lv_nmos w=1.12e-3 l=0.26u
+ ng=280
XU1 out in vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XU2 out in vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XU3 out in vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XR1 vdd out vss rsil w=1u l=1400u
XR2 vdd out vss rsil w=2u l=80u
.ends budget_cell
