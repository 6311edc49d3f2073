pommel-front whole LNA at its operating point
.include circuits/lna.spice
.include circuits/gain_stage.spice
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

RSRC rfin 0 50
Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna
RLOAD rfout 0 50

* AUX PROBE
* The extracted core is flat and its devices are renumbered, so a copy of one aux
* unit is driven with the core's node voltages and read in its place.
Bpg5 pg5 0 V=v(xdut.xgain.g_aux)
Bpd5 pd5 0 V=v(xdut.xgain.xcore.mid)
XP5 pd5 pg5 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1

.control
set num_threads=1
op
let aux_gm_id = @n.xp5.nsg13_lv_nmos[gm] / @n.xp5.nsg13_lv_nmos[ids]
let aux_unit_ua = 1e6 * @n.xp5.nsg13_lv_nmos[ids]
let iref_ua = 1e6 * i(vfeed)
echo aux_gm_id = $&aux_gm_id
echo aux_unit_ua = $&aux_unit_ua
echo iref_ua = $&iref_ua
rusage all
.endc
.end
