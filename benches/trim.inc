* Committed trim code, written by scripts/trim.py (make trim) from the record in runs/trim_tt.csv
* Code 4 gave the best transistor two-tone IIP3 at tt with the core extracted, 1.27 dBm.
.param trim_code=4
VT0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
VT1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
VT2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
VT3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
