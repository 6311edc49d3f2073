pommel-front two-tone IIP3, 3.99 and 4.01 GHz at -30 dBm each
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/rails.inc
.include benches/trim.inc

* Each tone has 20 mV of EMF, -30 dBm available from 50 ohm.
VTONE1 tone1 0 dc 0 sin(0 0.02 3.99e9)
VTONE2 tone2 tone1 dc 0 sin(0 0.02 4.01e9)
RSRC tone2 rfin 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 lna
RLOAD rfout 0 50

* IM3 sits 50 to 70 dB under the tones. The step is held at 4 ps and trtol is
* raised so that truncation error never cuts it, which keeps the grid uniform
* for the coherent 100 ns window. Accuracy then rests on reltol and the step.
.option reltol=1e-5 method=gear trtol=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(rfout)
tran 4p 110n 0 4p
wrdata twotone.dat v(rfout)
.endc
.end
