* BOND WIRE AND REFERENCE
VDD vdd 0 {vdd}
Lbond vdd bond 0.5n
Rbond bond vdd_pin 0.2
IREF vdd_pin iref 100u
.nodeset v(iref)=0.45 v(xdut.vn)=0.45
