pommel-front block map, gain stage output with the buffer split off
.include circuits/gain_stage.spice
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

* CG OUTPUT AS A NORTON SOURCE
IDRIVE 0 gain_in dc 0 ac 1
Rsource gain_in 0 {source_r}
Lsource gain_in 0 {source_l}
Csource gain_in 0 {source_c}

* The buffer stays on the rails with its input grounded, so that vdd carries its current.
Xdut gain_in gain_out 0 rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo gain_split other={cg_current}
RLOAD rfout 0 50
ITEST 0 gain_out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 41 3.5e9 4.5e9
wrdata gain_open.dat v(gain_out)
alter IDRIVE ac = 0
alter ITEST ac = 1
ac lin 41 3.5e9 4.5e9
wrdata gain_output.dat v(gain_out)
rusage all
.endc
.end
