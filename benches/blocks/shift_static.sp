dibiq level shifter static currents and device voltages, dvdd absent, in low, in high

.include cells/dibiq_shift.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* own vdd and vcm for each block, so the currents separate
vdds vdd_s 0 dc {vdd}
vddr vdd_r 0 dc {vdd}
vddd vdd_d 0 dc {vdd}
vcms vcm_s 0 dc {vcm}
vcmr vcm_r 0 dc {vcm}
vcmd vcm_d 0 dc {vcm}
vcml vcm_l 0 dc {vcm}
vdvdd dvdd 0 pwl(0 0 20u 0 21u {dvdd})
vss vss 0 dc 0

* in low until 40 us, then high
vsrc src 0 pwl(0 0 40u 0 40.01u {dvdd})
xdrv inb src dvdd vss sg13g2_inv_1
xdrv2 in inb dvdd vss sg13g2_inv_1

xdet nok vb vcm_d dvdd vdd_d vss dibiq_shift_detect
xs in out_s nok vb vcm_s dvdd vdd_s vss dibiq_shift
xr in out_r nok vb vcm_r dvdd vdd_r vss dibiq_shift_reset

* each output on the gates of its two tap switches
xls1 vcm_l out_s vcm_l vss sg13_hv_nmos w=40u l=0.45u ng=8
xls2 vcm_l out_s vcm_l vss sg13_hv_nmos w=40u l=0.45u ng=8
xlr1 vcm_l out_r vcm_l vss sg13_hv_nmos w=40u l=0.45u ng=8
xlr2 vcm_l out_r vcm_l vss sg13_hv_nmos w=40u l=0.45u ng=8

.control
set wr_singlescale
set wr_vecnames
save all
tran 10n 60u
linearize
listing e > devices.lst
wrdata static.txt all

* currents drawn in na, levels in v, each state read over 1.5 us before it ends
set states = ( absent low high )
let k = 0
foreach t1 18e-6 38e-6 58e-6
  let k = k + 1
  set state = $states[$&k]
  let t2 = $t1 + 1.5e-6
  meas tran ivdd_s avg i(vdds) from=$t1 to=$&t2
  meas tran ivcm_s avg i(vcms) from=$t1 to=$&t2
  meas tran ivdd_r avg i(vddr) from=$t1 to=$&t2
  meas tran ivcm_r avg i(vcmr) from=$t1 to=$&t2
  meas tran ivdd_d avg i(vddd) from=$t1 to=$&t2
  meas tran ivcm_d avg i(vcmd) from=$t1 to=$&t2
  meas tran level_s find v(out_s) at=$&t2
  meas tran level_r find v(out_r) at=$&t2
  let s_vdd_na_$state = -ivdd_s * 1e9
  let s_vcm_na_$state = -ivcm_s * 1e9
  let r_vdd_na_$state = -ivdd_r * 1e9
  let r_vcm_na_$state = -ivcm_r * 1e9
  let detect_na_$state = -(ivdd_d + ivcm_d) * 1e9
  let s_out_v_$state = level_s
  let r_out_v_$state = level_r
  print s_vdd_na_$state s_vcm_na_$state r_vdd_na_$state r_vcm_na_$state detect_na_$state s_out_v_$state r_out_v_$state
end
.endc
.end
