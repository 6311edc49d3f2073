pommel-front supply rejection, 10 mV on the vdd pin from 1 to 200 MHz
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/trim.inc

* The tone is applied at the pin itself, so no bond wire
VDD vdd 0 dc {vdd} ac 0.01
VPIN vdd vdd_pin 0
.include benches/reference.inc
.include benches/modes.inc
RSRC rfin 0 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 200 1e6 200e6
wrdata supply.dat v(rfout) v(vdd)
rusage all
.endc
.end
