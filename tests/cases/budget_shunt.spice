.subckt budget_shunt out gain_lo vdd vss
XR1 vdd out vss rsil w=2u l=300u
XCLO out lo cap_cmim w=45u l=45u
XRLO lo sw vss rppd w=10u l=1.9u
XRHI lo sw vss rhigh w=1u l=4u
XMLO sw gain_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XMLP sw gain_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XMLQ sw gain_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=2
XMLR sw gain_lo vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XP1 sw sw vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XP2 sw sw vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XPOFF sw gain_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPa sw sw vdd vdd sg13_lv_pmos w=2u l=1u ng=1
.ends budget_shunt
