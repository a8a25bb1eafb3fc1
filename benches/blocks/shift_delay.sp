dibiq level shifter delays into one tap-switch gate

.include cells/dibiq_shift.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
vss vss 0 dc 0

* register bit through a standard-cell inverter
vsrc src 0 pulse(0 {dvdd} 2u 0.2n 0.2n 4u 10u)
xdrv inb src dvdd vss sg13g2_inv_1
xdrv2 in inb dvdd vss sg13g2_inv_1

xdet ok dvdd vdd vss dibiq_shift_detect
xs in out_s ok dvdd vdd vss dibiq_shift
xr in out_r ok dvdd vdd vss dibiq_shift_reset
cls out_s 0 0.15p
clr out_r 0 0.15p

.meas tran s_rise trig v(in) val={0.5*dvdd} rise=1 targ v(out_s) val={0.9*vdd} rise=1
.meas tran s_fall trig v(in) val={0.5*dvdd} fall=1 targ v(out_s) val={0.1*vdd} fall=1
.meas tran r_rise trig v(in) val={0.5*dvdd} fall=1 targ v(out_r) val={0.9*vdd} rise=1
.meas tran r_fall trig v(in) val={0.5*dvdd} rise=1 targ v(out_r) val={0.1*vdd} fall=1
.meas tran s_low find v(out_s) at=1.9u
.meas tran s_high find v(out_s) at=5.9u
.meas tran r_high find v(out_r) at=1.9u
.meas tran r_low find v(out_r) at=5.9u

.control
save v(in) v(out_s) v(out_r)
tran 0.2n 10u
.endc
.end
