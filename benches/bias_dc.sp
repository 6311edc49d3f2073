pommel-front bias and trim DAC DC operating point
.include circuits/bias.spice
.include circuits/trim_dac.spice

.param vdd=1.2
.option itl1=300

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VBIAS vdd vdd_bias 0
VEN en 0 {vdd}
IREF vdd iref 100u
Xdut iref vb_cg vb_main vb_cas vn vdd_bias 0 en bias

* CORE DEVICES AS LOADS
VD1 d1 0 1.1
XM1 d1 vb_cg s1 0 sg13_lv_nmos w=180u l=0.13u ng=90
RLS s1 0 25.1
VD2 d2 0 0.45
XM2 d2 vb_main 0 0 sg13_lv_nmos w=120u l=0.13u ng=60

* TRIM DAC AND AUXILIARY REPLICA
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VDAC vdd vdd_dac 0
Xdac rep_dac vn trim0 trim1 trim2 trim3 vdd_dac 0 en trim_dac
VREP rep_dac rep 0
XM6_1 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_2 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_3 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_4 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_5 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_6 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_7 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
XM6_8 rep rep 0 0 sg13_lv_nmos w=40u l=0.13u ng=8

* The reference node is fed by a current source into a diode that is off at the
* first guess, so Newton can run it to absurd voltages. The nodeset avoids that.
.nodeset v(iref)=0.45 v(vn)=0.45

.control
set num_threads=1

* BIAS OPERATING POINT
op
let vsupply = v(vdd)
let op_valid = 1
if v(vn) < 0.2 | v(vn) > vsupply | v(vb_cg) < 0.2 | v(vb_cg) > vsupply | v(vb_main) < 0.2 | v(vb_main) > vsupply
  let op_valid = 0
end
let i_m1_ma = -i(vd1) * 1e3
let i_m2_ma = -i(vd2) * 1e3
let i_vdd_ma = i(vbias) * 1e3
let rail_drop_mv = 1e3 * (v(vdd_bias) - v(xdut.rail))
let vn_v = v(vn)
let vb_cg_v = v(vb_cg)
let vb_main_v = v(vb_main)
let vb_cas_v = v(vb_cas)
let sat_margin_min_mv = 1e3
foreach dev xdut.xmd1 xdut.xma1 xdut.xmv1 xdut.xmv2 xdut.xmr1 xdut.xmc xdut.xmcg xdut.xmmain xdut.xmk1 xdut.xmk2 xm1 xm2
  let margin = 1e3 * (@n.{$dev}.nsg13_lv_nmos[vds] - @n.{$dev}.nsg13_lv_nmos[vdss])
  if margin < sat_margin_min_mv
    let sat_margin_min_mv = margin
  end
end
foreach dev xdut.xpa1 xdut.xpb1 xdut.xpr1 xdut.xpc1 xdut.xpm1
  let margin = 1e3 * (@n.{$dev}.nsg13_lv_pmos[vds] - @n.{$dev}.nsg13_lv_pmos[vdss])
  if margin < sat_margin_min_mv
    let sat_margin_min_mv = margin
  end
end
set vsupply = $&vsupply
set op_valid = $&op_valid
set i_m1_ma = $&i_m1_ma
set i_m2_ma = $&i_m2_ma
set i_vdd_ma = $&i_vdd_ma
set rail_drop_mv = $&rail_drop_mv
set vn_v = $&vn_v
set vb_cg_v = $&vb_cg_v
set vb_main_v = $&vb_main_v
set vb_cas_v = $&vb_cas_v
set sat_margin_min_mv = $&sat_margin_min_mv

* TRIM CODE SWEEP
* Results are kept in the const plot, because every op opens a plot of its own.
setplot const
let op_valid = $op_valid
let irep = vector(16)
let k = 0
while k < 16
  let b0 = $vsupply * (k - 2 * floor(k / 2))
  let b1 = $vsupply * (floor(k / 2) - 2 * floor(k / 4))
  let b2 = $vsupply * (floor(k / 4) - 2 * floor(k / 8))
  let b3 = $vsupply * floor(k / 8)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  op
  let value = i(vrep)
  let dac_supply = i(vdac) * 1e3
  let valid = 1
  if v(rep) < 0.2 | v(rep) > $vsupply | v(vn) < 0.2 | v(vn) > $vsupply
    let valid = 0
  end
  set value = $&value
  set i_dac_vdd_ma = $&dac_supply
  set valid = $&valid
  setplot const
  let irep[k] = $value
  if $valid = 0
    let op_valid = 0
  end
  let k = k + 1
end

* DAC MARGINS AT CODE 15
* The switches run in triode by design and are left out.
let dac_margin = 1e3
foreach dev xdac.xmb1 xdac.xmu0_1 xdac.xmu1_1 xdac.xmu2_1 xdac.xmu3_1 xm6_1
  let margin = 1e3 * (@n.{$dev}.nsg13_lv_nmos[vds] - @n.{$dev}.nsg13_lv_nmos[vdss])
  if margin < dac_margin
    let dac_margin = margin
  end
end
foreach dev xdac.xpd1 xdac.xpo1
  let margin = 1e3 * (@n.{$dev}.nsg13_lv_pmos[vds] - @n.{$dev}.nsg13_lv_pmos[vdss])
  if margin < dac_margin
    let dac_margin = margin
  end
end
set dac_margin = $&dac_margin
setplot const

* LINEARITY
let lsb = (irep[15] - irep[0]) / 15
let dnl_max_lsb = 0
let step_min_ua = 1e3
let k = 1
while k < 16
  let step = irep[k] - irep[k - 1]
  let error = abs(step / lsb - 1)
  if error > dnl_max_lsb
    let dnl_max_lsb = error
  end
  if step * 1e6 < step_min_ua
    let step_min_ua = step * 1e6
  end
  let k = k + 1
end
let sat_margin_min_mv = $sat_margin_min_mv
if $dac_margin < sat_margin_min_mv
  let sat_margin_min_mv = $dac_margin
end
let i_rep_code0_ua = irep[0] * 1e6
let i_rep_code7_ua = irep[7] * 1e6
let i_rep_code8_ua = irep[8] * 1e6
let i_rep_code15_ua = irep[15] * 1e6
let i_rep_lsb_ua = lsb * 1e6

* RESULTS
echo op_valid = $&op_valid
echo i_m1_ma = $i_m1_ma
echo i_m2_ma = $i_m2_ma
echo i_vdd_ma = $i_vdd_ma
echo rail_drop_mv = $rail_drop_mv
echo vn_v = $vn_v
echo vb_cg_v = $vb_cg_v
echo vb_main_v = $vb_main_v
echo vb_cas_v = $vb_cas_v
echo i_rep_code0_ua = $&i_rep_code0_ua
echo i_rep_code7_ua = $&i_rep_code7_ua
echo i_rep_code8_ua = $&i_rep_code8_ua
echo i_rep_code15_ua = $&i_rep_code15_ua
echo i_rep_lsb_ua = $&i_rep_lsb_ua
echo i_rep_step_min_ua = $&step_min_ua
echo dnl_max_lsb = $&dnl_max_lsb
echo i_dac_vdd_ma = $i_dac_vdd_ma
echo sat_margin_min_mv = $&sat_margin_min_mv
rusage all
.endc
.end
