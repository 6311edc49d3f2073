pommel-front whole LNA in transient, 4 GHz at -30 dBm
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

VTONE tone 0 dc 0 sin(0 0.02 4e9)
RSRC tone rfin 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

* CORE PROBES
* The extracted core is flat and its devices are renumbered, so copies of M2, M3 and
* one aux unit are driven with the core's node voltages and read in their place.
Bpg2 pg2 0 V=v(xdut.xgain.g_main)
Bpd2 pd2 0 V=v(xdut.xgain.xcore.mid)
XP2 pd2 pg2 0 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=12 rfmode=1
Bpg3 pg3 0 V=v(xdut.xgain.g_cas)
Bpd3 pd3 0 V=v(xdut.gain_out)
Bps3 ps3 0 V=v(xdut.xgain.xcore.mid)
XP3 pd3 pg3 ps3 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=16 rfmode=1
Bpg5 pg5 0 V=v(xdut.xgain.g_aux)
XP5 pd2 pg5 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1

* Step and integration as in benches/twotone.sp
.option reltol=1e-4 method=trap trtol=1e7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* SATURATION VOLTAGES AT THE OPERATING POINT
op
let vdsat = @n.xdut.xcg.xm1.nsg13_lv_nmos[vdss]
set vdsat_m1 = $&vdsat
let vdsat = @n.xp2.nsg13_lv_nmos[vdss]
set vdsat_m2 = $&vdsat
let vdsat = @n.xp3.nsg13_lv_nmos[vdss]
set vdsat_m3 = $&vdsat
let vdsat = @n.xp5.nsg13_lv_nmos[vdss]
set vdsat_m5 = $&vdsat
let vdsat = @n.xdut.xbuf.xm4.nsg13_lv_nmos[vdss]
set vdsat_m4 = $&vdsat
let vdsat = @n.xdut.xbuf.xm7.nsg13_lv_nmos[vdss]
set vdsat_m7 = $&vdsat

* 10 ns to settle, 20 ns window of 80 cycles
save v(rfout) v(vdd) i(VDD) v(vdd_pin) v(xdut.cg_out) v(xdut.xcg.src) v(xdut.xgain.xcore.mid) v(xdut.gain_out) v(xdut.xbuf.src) v(xdut.xbuf.sink)
tran 8p 30n 0 8p
let sat_m1 = v(xdut.cg_out) - v(xdut.xcg.src) - $vdsat_m1
let sat_m2 = v(xdut.xgain.xcore.mid) - $vdsat_m2
let sat_m3 = v(xdut.gain_out) - v(xdut.xgain.xcore.mid) - $vdsat_m3
let sat_m5 = v(xdut.xgain.xcore.mid) - $vdsat_m5
let sat_m4 = v(vdd_pin) - v(xdut.xbuf.src) - $vdsat_m4
let sat_m7 = v(xdut.xbuf.sink) - $vdsat_m7
let i(vsupply) = i(VDD)
wrdata function.dat v(rfout) v(vdd) i(vsupply) sat_m1 sat_m2 sat_m3 sat_m5 sat_m4 sat_m7
rusage all
.endc
.end
