dibiq level shifter power-up, vdd first with dvdd at 0

.include cells/dibiq_shift.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 pwl(0 0 10u {vdd})
* dvdd lost at 61 us while in is high
vdvdd dvdd 0 pwl(0 0 20u 0 30u {dvdd} 61u {dvdd} 62u 0)
vss vss 0 dc 0

* in low until 40 us, then toggles every 5 us
vsrc src 0 pulse(0 {dvdd} 40u 1n 1n 5u 10u)
xdrv inb src dvdd vss sg13g2_inv_1
xdrv2 in inb dvdd vss sg13g2_inv_1

xdet ok dvdd vdd vss dibiq_shift_detect
xs in out_s ok dvdd vdd vss dibiq_shift
xr in out_r ok dvdd vdd vss dibiq_shift_reset
cls out_s 0 0.15p
clr out_r 0 0.15p

.meas tran s_dropped find v(out_s) at=75u
.meas tran r_dropped find v(out_r) at=75u
.meas tran ok_absent find v(ok) at=15u
.meas tran ok_up find v(ok) at=45u

.control
set wr_singlescale
set wr_vecnames
save all
tran 10n 80u
linearize
wrdata power_up.txt all
.endc
.end
