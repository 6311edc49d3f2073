pommel-front two-tone with 10 mV of supply ripple
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/trim.inc

* Ripple frequency, set per run by the row's at list
.param ripple_mhz=50

* BOND WIRE, RIPPLE AND REFERENCE
* The ripple source sits behind the bond wire. Against the 38 pF of on-chip
* decoupling the pin sees 10 mV to within 4 % up to 200 MHz.
VDD vdd 0 dc {vdd} sin({vdd} 0.01 {ripple_mhz*1e6})
Lbond vdd bond 0.5n
Rbond bond vdd_pin 0.2
IREF vdd_pin iref 100u
.nodeset v(iref)=0.45 v(xdut.vn)=0.45

VTONE1 tone1 0 dc 0 sin(0 0.02 3.99e9)
VTONE2 tone2 tone1 dc 0 sin(0 0.02 4.01e9)
RSRC tone2 rfin 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 lna
RLOAD rfout 0 50
.option reltol=1e-5 method=gear trtol=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(rfout)
tran 4p 110n 0 4p
wrdata ripple.dat v(rfout)
.endc
.end
