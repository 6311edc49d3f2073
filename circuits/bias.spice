.subckt bias iref vb_cg vb_main vb_cas vn vdd vss

* REFERENCE DIODE
XMD1 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 10 units take the 100 uA reference
XMD2 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD3 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD4 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD5 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD6 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD7 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD8 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD9 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD10 iref iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1

* BIAS RAIL
XRRAIL vdd rail vss rsil w=2u l=36u  ; 130 ohm, under 45 mV drop at 0.25 mA
XCRAIL rail vss cap_cmim w=60u l=60u  ; 5.4 pF

* CASCODE BIAS
* XMV1 rises and XMV2 falls with temperature, which keeps x near 0.3 V at
* every corner. A separate branch avoids a self-biased loop and a start-up circuit.
XMA1 pa iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; one unit, about 10 uA
XPA1 pa pa rail rail sg13_lv_pmos w=16u l=1u ng=8  ; mirror unit, long L for output resistance, wide for low vsg
XPB1 cas pa rail rail sg13_lv_pmos w=16u l=1u ng=8  ; 1:1
XCA pa rail cap_cmim w=30u l=30u  ; 1.35 pF to the rail
XMV1 cas cas stack vss sg13_lv_nmos w=4u l=1u ng=2  ; strong inversion, vgs rises with temperature
XMV2 stack stack vss vss sg13_lv_nmos w=32u l=0.26u ng=16  ; weak inversion, vgs falls with temperature

* REFERENCE BRANCH
* A unit gains about 7 % per 100 mV of drain voltage, so the drain is cascoded
* instead of following the PMOS diode over the supply range.
XMR1 x iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 4 units, 35 uA with the drain at 0.3 V
XMR2 x iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMR3 x iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMR4 x iref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMC pg cas x vss sg13_lv_nmos w=16u l=0.26u ng=8  ; wide for low vdsat at 1.08 V
XPR1 pg pg rail rail sg13_lv_pmos w=16u l=1u ng=8  ; one mirror unit per NMOS unit
XPR2 pg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPR3 pg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPR4 pg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XCP pg rail cap_cmim w=30u l=30u  ; 1.35 pF to the rail

* COMMON-GATE REPLICA
* M1 at 1.1 V drain carries about 1.1 times 36 times its replica current at tt.
XPC1 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8  ; 11 units, 98 uA
XPC2 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC3 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC4 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC5 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC6 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC7 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC8 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC9 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC10 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPC11 cg pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XMCG cg cg cgs vss sg13_lv_nmos w=5u l=0.13u ng=2  ; 1/36 of M1
XRCGS cgs vss vss rsil w=1u l=129u  ; 36 times the 25 ohm of Ls, so VGS copies M1 under its source drop

* MAIN REPLICA
* M2 at 0.45 V drain carries about 0.84 times 40 times its replica current at tt.
XPM1 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8  ; 13 units, 115 uA
XPM2 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM3 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM4 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM5 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM6 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM7 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM8 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM9 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM10 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM11 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM12 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XPM13 main pg rail rail sg13_lv_pmos w=16u l=1u ng=8
XMMAIN main main vss vss sg13_lv_nmos w=3u l=0.13u ng=1  ; 1/40 of M2

* CASCODE GATE
* The cascode gate is fed from the bias rail and clamped by a copy of an M3 finger
* stacked on a diode near the replica's density. At 1.08 V the clamp is off and the
* gate sits near the rail as before, and above that it holds the gate down, so mid
* no longer rises with vdd into M3's headroom and M5's drain stays near M6's.
XRKF rail kc vss rsil w=1u l=1400u  ; 10 kohm, a few uA into the clamp at tt
XMK1 kc kc ka vss sg13_lv_nmos w=1u l=0.13u ng=1  ; copy of an M3 finger
XMK2 ka ka vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; narrow, so the clamp leaves M2 about 0.1 V at 85 C

* OUTPUT FILTERS
XRVN iref vn vss rsil w=0.5u l=146u  ; 2 kohm
XCVN vn vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns
XRCG cg vb_cg vss rsil w=0.5u l=146u  ; 2 kohm
XCCG vb_cg vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns
XRMAIN main vb_main vss rsil w=0.5u l=146u  ; 2 kohm
XCMAIN vb_main vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns

XRK kc vb_cas vss rsil w=0.5u l=146u  ; 2 kohm
XCK vb_cas vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns

.ends bias
