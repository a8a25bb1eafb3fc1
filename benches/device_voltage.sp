dibiq device voltages of the whole core in steady state with the 100 khz 0.8 vpp signal

xcore vin lp bp hp vcm iref vdd vss dvdd
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ dibiq_core
.include cells/dibiq_core.sp
.include cells/dibiq_filter.sp
.include cells/dibiq_shift.sp

* supply, mid-rail and reference ramp in 10 us, dvdd with them, every tap line low
vdd vdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vlow low 0 dc 0
vss vss 0 dc 0
vcm vcm 0 pwl(0 0 10u {vcm})
iref vdd iref pwl(0 0 10u 10u)

* 0.8 vpp about mid-rail through 1 kohm, loads
vsig src vcm dc 0 sin(0 0.4 100k 0 0 0)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

* every node over the last two signal periods, and the flat device list
.control
set wr_singlescale
set wr_vecnames
save all
tran 25n 60u 40u 20n uic
listing e > devices.lst
wrdata device_voltage.txt all
.endc
.end
