dibiq level shifter power-up, vdd and vcm first with dvdd at 0, then dvdd lost with the line high

.include cells/dibiq_shift.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* vcm follows vdd at half; dvdd from 20 to 30 us, lost at 61 us while in is high
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcm 0 pwl(0 0 10u {vcm})
vdvdd dvdd 0 pwl(0 0 20u 0 30u {dvdd} 61u {dvdd} 62u 0)
vss vss 0 dc 0

* in low until 40 us, then toggles every 5 us
vsrc src 0 pulse(0 {dvdd} 40u 1n 1n 5u 10u)
xdrv inb src dvdd vss sg13g2_inv_1
xdrv2 in inb dvdd vss sg13g2_inv_1

xdet nok vb vcm dvdd vdd vss dibiq_shift_detect
xs in out_s nok vb vcm dvdd vdd vss dibiq_shift
xr in out_r nok vb vcm dvdd vdd vss dibiq_shift_reset

* the rest of a row of 32 on nok and vb
cnok nok vss 80f
cvb vb vss 120f

* each output on the gates of its two tap switches and their wire
xls1 vcm out_s vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xls2 vcm out_s vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
cls out_s vss 50f
xlr1 vcm out_r vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xlr2 vcm out_r vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
clr out_r vss 50f

* vdd reaches 2.5 v at t25
.csparam t25={25u/vdd}
.csparam vddc={vdd}

.control
set wr_singlescale
set wr_vecnames
save all
tran 10n 80u
let r_drop = v(vdd) - v(out_r)
meas tran s_rise_max max v(out_s) from=$&t25 to=40u
meas tran r_drop_max max r_drop from=$&t25 to=40u
meas tran r_settled when r_drop=0.3 fall=last from=0 to=40u
meas tran r_settled_vdd find v(vdd) at=r_settled
meas tran s_written find v(out_s) at=44u
meas tran r_written find v(out_r) at=44u
meas tran s_lost find v(out_s) at=75u
meas tran r_lost find r_drop at=75u

* excursions from vdd at 2.5 v until the first write, then the distance from the expected level after a write
* and after dvdd is lost, in mv, each output counted towards its far rail
let power_up_open_mv = s_rise_max * 1e3
let power_up_closed_mv = r_drop_max * 1e3
let closed_from_vdd = r_settled_vdd
let written_closed_mv = (vddc - s_written) * 1e3
let written_open_mv = r_written * 1e3
let lost_open_mv = s_lost * 1e3
let lost_closed_mv = r_lost * 1e3
print power_up_open_mv power_up_closed_mv closed_from_vdd written_closed_mv written_open_mv lost_open_mv lost_closed_mv
linearize
wrdata power_up.txt v(vdd) v(vcm) v(dvdd) v(in) v(nok) v(vb) v(out_s) v(out_r)
.endc
.end
