* Committed trim code, written by scripts/trim.py (make trim) from the record in runs/trim_tt.csv
* Code 6 gave the best transistor two-tone IIP3 at tt with the core extracted, 2.52 dBm.
.param trim_code=6
VT0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
VT1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
VT2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
VT3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
