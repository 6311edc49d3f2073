.subckt lna_core out g_main g_aux g_cas rep vss

* MAIN DEVICE
XM2 mid g_main vss vss sg13_lv_nmos w=10u l=0.13u ng=5 m=12 rfmode=1  ; 120 um, 4 mA in strong inversion, gm3 < 0

* AUXILIARY DEVICE
* Eight separate units so that each draws its own mismatch sample.
XM5a mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1  ; 320 um in all, 0.3 uA/um keeps gm3 > 0
XM5b mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM5c mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM5d mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM5e mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM5f mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM5g mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM5h mid g_aux vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1

* REPLICA
* The replica sits at DC, so it takes the kit's DC model. The RF model adds only gate
* resistance, substrate network, NQS and charge terms, so the aux current is the same.
XM6a rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8    ; the aux unit's size and draw
XM6b rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XM6c rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XM6d rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XM6e rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XM6f rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XM6g rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XM6h rep rep vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* CASCODE
XM3 out g_cas mid vss sg13_lv_nmos w=10u l=0.13u ng=5 m=16 rfmode=1  ; 160 um, low VGS keeps M2 saturated at 1.08 V

.ends lna_core
