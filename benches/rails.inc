* BOND WIRE
VDD vdd 0 {vdd}
Lbond vdd bond 0.5n
Rbond bond vdd_pin 0.2
