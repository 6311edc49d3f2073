.subckt bias iref vb_cg vb_main vb_cas vn vdd vss en

* ENABLE
XMEN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPEN enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* REFERENCE SWITCH
* Power-down opens the reference at the pin rather than sinking it, so the feed from
* vdd stops instead of flowing to vss. The pair passes about 0.5 V, where one device
* alone is near threshold at ss and -20 C, and the pin rises until it conducts.
XMSI iref en ref vss sg13_lv_nmos w=20u l=0.13u ng=4
XPSI iref enb ref vdd sg13_lv_pmos w=60u l=0.13u ng=12

* REFERENCE DIODE
XMD1 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 10 units take the 100 uA reference
XMD2 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD3 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD4 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD5 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD6 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD7 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD8 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD9 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMD10 ref ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1

* BIAS RAIL
* The rail and the clamp feed are opened at their supply end in power-down. The clamp
* is opened at both ends, so vb_cas keeps its charge and never has to wake through its feed.
XPSR en_rail enb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16  ; about 20 ohm
XRRAIL en_rail rail vss rsil w=2u l=31u  ; 110 ohm, with the switch under 45 mV at 0.25 mA
XCRAIL rail vss cap_cmim w=60u l=60u  ; 5.4 pF

* CASCODE BIAS
* XMV1 rises and XMV2 falls with temperature, which keeps x near 0.3 V at
* every corner. A separate branch avoids a self-biased loop and a start-up circuit.
XMA1 pa ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; one unit, about 10 uA
XPA1 pa pa rail rail sg13_lv_pmos w=16u l=1u ng=8  ; mirror unit, long L for output resistance, wide for low vsg
XPB1 cas pa rail rail sg13_lv_pmos w=16u l=1u ng=8  ; 1:1
XCA pa rail cap_cmim w=30u l=30u  ; 1.35 pF to the rail
XMV1 cas cas stack vss sg13_lv_nmos w=4u l=1u ng=2  ; strong inversion, vgs rises with temperature
XMV2 stack stack vss vss sg13_lv_nmos w=32u l=0.26u ng=16  ; weak inversion, vgs falls with temperature

* REFERENCE BRANCH
* A unit gains about 7 % per 100 mV of drain voltage, so the drain is cascoded
* instead of following the PMOS diode over the supply range.
XMR1 x ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; 4 units, 35 uA with the drain at 0.3 V
XMR2 x ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMR3 x ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XMR4 x ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1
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
XPSK kf enb rail vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; clamp feed switch
XRKF kf kc vss rsil w=1u l=700u  ; 5 kohm, a few uA into the clamp at tt, and the line recharges in under 1 us
XMK1 kc kc ka vss sg13_lv_nmos w=1u l=0.13u ng=1  ; copy of an M3 finger
XMK2 ka ka kb vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; narrow, so the clamp leaves M2 about 0.1 V at 85 C
XMSK kb en vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; clamp foot switch

* OUTPUT FILTERS
XRVN ref vn vss rsil w=0.5u l=146u  ; 2 kohm
XCVN vn vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns
XRCG cg vb_cg vss rsil w=0.5u l=146u  ; 2 kohm
XCCG vb_cg vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns
XRMAIN main vb_main vss rsil w=0.5u l=146u  ; 2 kohm
XCMAIN vb_main vss cap_cmim w=75u l=75u  ; 8.4 pF, 17 ns

XRK kc vb_cas vss rsil w=0.5u l=146u  ; 2 kohm
XCK vb_cas vss cap_cmim w=53u l=53u  ; 4.2 pF, 8 ns

* POWER-DOWN CLAMPS
* The M1 and M2 lines are fed by mirrors, not by resistors from a supply, so they are
* grounded in power-down. Held up by their capacitors they would keep M1 and M2 on.
XMPC vb_cg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPM vb_main enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias
