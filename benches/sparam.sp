pommel-front S-parameters, 0.1 to 20 GHz
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include circuits/cg_stage.spice
.include circuits/buffer.spice
.include circuits/trim_dac.spice
.include circuits/bias.spice
.include circuits/lumped_inductor.spice
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

* The same sweep runs again in low gain, for the gain step and the low-gain match.
.csparam vdd_v={vdd}

Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* 50 MHz grid lands on 3.1, 4.8 and 20 GHz
sp lin 399 0.1e9 20e9
let Rbase=50
wrs2p sparam.s2p
alter vglo dc = $&vdd_v
sp lin 399 0.1e9 20e9
let Rbase=50
wrs2p sparam_lo.s2p
rusage all
.endc
.end
