dibiq output noise at lp, 1 khz to 1 mhz

xcore vin lp bp hp vcm iref vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ dibiq_filter
.include cells/dibiq_filter.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}
iref vdd iref dc 10u

* source through 1 kohm, loads
vsrc src 0 dc {vcm} ac 1
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.control
noise v(lp) vsrc dec 50 1k 1meg
setplot noise2
let lp_noise_uv = onoise_total * 1e6
print lp_noise_uv
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
