pommel-front model fit, impedances at the CG output
.include circuits/gain_stage.spice
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

* CG SIDE, OUTPUT OPEN
VE src 0 dc 0 ac 1
RSRC src rfin 50
Xcg rfin cg_out vdd_pin 0 iref_cg en gain_lo cg_block other={gain_current}
IREFCG vdd_pin iref_cg 100u
ITEST 0 cg_out dc 0 ac 0

* GAIN SIDE, DRIVEN BY A VOLTAGE
VIN gain_in 0 dc 0 ac 1
Xdut gain_in rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo gain_block other={cg_current}
RLOAD rfout 0 50
.nodeset v(iref_cg)=0.45 v(xcg.vn)=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 41 3.5e9 4.5e9
wrdata cg_open.dat v(cg_out)
let yin = -i(vin)
wrdata gain_input.dat yin
wrdata gain_output.dat v(rfout)
alter VE ac = 0
alter ITEST ac = 1
ac lin 41 3.5e9 4.5e9
wrdata cg_output.dat v(cg_out)
rusage all
.endc
.end
