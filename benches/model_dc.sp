pommel-front model fit, operating point over the trim codes
.include circuits/gain_stage.spice
.include benches/model_blocks.inc
.include benches/rails.inc
.include benches/reference.inc
.include benches/modes.inc
.include benches/trim.inc

Xdut rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 en gain_lo lna_probe
RSRC rfin 0 50
RLOAD rfout 0 50

* The trim pins are set by altering their sources, which needs no reset of the circuit,
* so the kit's models are read once rather than once a code.
.csparam trim_level={vdd}

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let weight = 1
  foreach pin 0 1 2 3
    let level = (floor($code / weight) - 2 * floor($code / (2 * weight))) * $&trim_level
    alter vt{$pin} dc = $&level
    let weight = 2 * weight
  end
  op
  let idd = -vdd#branch - 100e-6
  let irep = v.xdut.vrep#branch
  let icg = v.xdut.vcgf#branch
  let igain = v.xdut.vgainf#branch
  let viref = v(iref)
  * Written to a file because ngspice flushes stdout in blocks and a note on stderr can split a log line
  echo "$code $&idd $&irep $&icg $&igain $&viref" >> model_dc.txt
end
rusage all
.endc
.end
