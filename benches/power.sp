pommel-front power-down and wake-up, no RF
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/rails.inc
.include benches/reference.inc
.include benches/trim.inc

* ENABLE STEP
* On at the operating point, off from 20 ns for off_us, then on again for wake_us. The lines are
* judged against their own values at the operating point.
.param off_us=2 wake_us=1.5 discharged=0
.param t_off=20n t_on={20n+off_us*1u}
.csparam t_off={t_off}
.csparam t_on={t_on}
.csparam t_stop={t_on+wake_us*1u}
VEN en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
VGLO gain_lo 0 0

RSRC rfin 0 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

* DISCHARGED LINES
* With discharged=1 every bias line is drained through 100 ohm for the last 200 ns of
* the off time, as after a long power-down in which the held lines have leaked away.
* The drain is a smooth conductance, which ngspice steps through far faster than switches.
VDIS dis 0 pwl(0 0 {t_on-200n} 0 {t_on-190n} {discharged} {t_on-10n} {discharged} {t_on} 0)
BK xdut.xbias.kc 0 I=v(dis)*v(xdut.xbias.kc)/100
BA xdut.xbias.ka 0 I=v(dis)*v(xdut.xbias.ka)/100
BB xdut.xbias.kb 0 I=v(dis)*v(xdut.xbias.kb)/100
BC xdut.vb_cas 0 I=v(dis)*v(xdut.vb_cas)/100
BG xdut.xgain.g_cas 0 I=v(dis)*v(xdut.xgain.g_cas)/100
BR xdut.xbias.ref 0 I=v(dis)*v(xdut.xbias.ref)/100
BN xdut.vn 0 I=v(dis)*v(xdut.vn)/100
BS xdut.xbuf.sg 0 I=v(dis)*v(xdut.xbuf.sg)/100
BP xdut.rep 0 I=v(dis)*v(xdut.rep)/100
BX xdut.xgain.g_aux 0 I=v(dis)*v(xdut.xgain.g_aux)/100
BM xdut.xgain.g_main 0 I=v(dis)*v(xdut.xgain.g_main)/100
BQ xdut.xcg.gate 0 I=v(dis)*v(xdut.xcg.gate)/100

* Gear damps the bond-wire ringing at each step. The step is set for the bias lines,
* whose time constants are tens of nanoseconds, not for RF.
.option reltol=1e-4 method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "t_off $&t_off" > steps.txt
echo "t_on $&t_on" >> steps.txt
save i(VDD) v(vdd) v(iref) v(xdut.vb_cg) v(xdut.vb_main) v(xdut.vb_cas) v(xdut.vn) v(xdut.rep) v(xdut.xcg.gate) v(xdut.xgain.g_main) v(xdut.xgain.g_aux) v(xdut.xgain.g_cas) v(xdut.xbuf.sg) v(xdut.xbuf.gate) v(xdut.vddf)
tran 2n $&t_stop 0 2n
let i(vsupply) = i(VDD)
wrdata power.dat i(vsupply) v(vdd) v(iref) v(xdut.vb_cg) v(xdut.vb_main) v(xdut.vb_cas) v(xdut.vn) v(xdut.rep) v(xdut.xcg.gate) v(xdut.xgain.g_main) v(xdut.xgain.g_aux) v(xdut.xgain.g_cas) v(xdut.xbuf.sg) v(xdut.xbuf.gate) v(xdut.vddf)
rusage all
.endc
.end
