* The Verilog-A model under the top's name and ports, so that a bench swaps one for the other.
* It needs the compiled model (pre_osdi lna.osdi) and a .model card named lna_fit.
.subckt lna rfin rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo
Nlna rfin rfout vdd vss iref trim0 trim1 trim2 trim3 en gain_lo lna_fit
.ends lna
