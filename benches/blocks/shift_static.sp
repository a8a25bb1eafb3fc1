dibiq level shifter static currents and device voltages, dvdd absent, in low, in high

.include cells/dibiq_shift.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* own supplies for each flavour, so the currents separate
vdds vdd_s 0 dc {vdd}
vddd vdd_d 0 dc {vdd}
vddr vdd_r 0 dc {vdd}
vdvdds dvdd_s 0 pwl(0 0 20u 0 21u {dvdd})
vdvddr dvdd_r 0 pwl(0 0 20u 0 21u {dvdd})
vdvddd dvdd_d 0 pwl(0 0 20u 0 21u {dvdd})
vss vss 0 dc 0

* in low until 40 us, then high
vsrc src 0 pwl(0 0 40u 0 40.01u {dvdd})
xdrv inb src dvdd_d vss sg13g2_inv_1
xdrv2 in inb dvdd_d vss sg13g2_inv_1

xdet ok dvdd_d vdd_d vss dibiq_shift_detect
xs in out_s ok dvdd_s vdd_s vss dibiq_shift
xr in out_r ok dvdd_r vdd_r vss dibiq_shift_reset
cls out_s 0 0.15p
clr out_r 0 0.15p

.meas tran ivdd_det_absent avg i(vddd) from=18u to=19.5u
.meas tran ivdd_det_up avg i(vddd) from=38u to=39.5u
.meas tran ivdd_s_absent avg i(vdds) from=18u to=19.5u
.meas tran ivdd_r_absent avg i(vddr) from=18u to=19.5u
.meas tran ivdd_s_low avg i(vdds) from=38u to=39.5u
.meas tran ivdd_r_low avg i(vddr) from=38u to=39.5u
.meas tran idvdd_s_low avg i(vdvdds) from=38u to=39.5u
.meas tran idvdd_r_low avg i(vdvddr) from=38u to=39.5u
.meas tran ivdd_s_high avg i(vdds) from=58u to=59.5u
.meas tran ivdd_r_high avg i(vddr) from=58u to=59.5u
.meas tran idvdd_s_high avg i(vdvdds) from=58u to=59.5u
.meas tran idvdd_r_high avg i(vdvddr) from=58u to=59.5u
.meas tran s_absent find v(out_s) at=19.5u
.meas tran r_absent find v(out_r) at=19.5u
.meas tran s_low find v(out_s) at=39.5u
.meas tran r_low find v(out_r) at=39.5u
.meas tran s_high find v(out_s) at=59.5u
.meas tran r_high find v(out_r) at=59.5u

.control
set wr_singlescale
set wr_vecnames
save all
tran 10n 60u
linearize
listing e > devices.lst
wrdata static.txt all
.endc
.end
