pommel-front model fit, supply current with en low
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/rails.inc
.include benches/reference.inc
.include benches/trim.inc

* ENABLE STEP
* On at the operating point, off from 20 ns. The current is read over the window of
* benches/power.sp, 1.7 to 1.8 us after en falls, because it is still falling there.
.param t_off=20n
.csparam t_off={t_off}
.csparam t_stop={t_off+1.8u}
VEN en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+1n} 0)
VGLO gain_lo 0 0

RSRC rfin 0 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

* The step may grow to 20 ns once the fall has settled, which is what makes this run
* shorter than benches/power.sp, whose 2 ns step follows the wake-up.
.option reltol=1e-4 method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "t_off $&t_off" > steps.txt
save i(VDD)
tran 2n $&t_stop 0 20n
let i(vsupply) = i(VDD)
wrdata off.dat i(vsupply)
rusage all
.endc
.end
