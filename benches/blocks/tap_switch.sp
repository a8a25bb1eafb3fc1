dibiq tap switch on-resistance and off capacitance against width, body on vss or on vcm

* on: gate at vdd, both ends at vcm, 1 mv across
.param vds=1e-3
vdd vdd 0 dc {vdd}
vcm vcm 0 dc {vcm}
xon20 d20 vdd vcm 0 sg13_hv_nmos w=20u l=0.45u ng=4
xon40 d40 vdd vcm 0 sg13_hv_nmos w=40u l=0.45u ng=8
xon60 d60 vdd vcm 0 sg13_hv_nmos w=60u l=0.45u ng=12
xon80 d80 vdd vcm 0 sg13_hv_nmos w=80u l=0.45u ng=16
xiso40 e40 vdd vcm vcm sg13_hv_nmos w=40u l=0.45u ng=8
xiso60 e60 vdd vcm vcm sg13_hv_nmos w=60u l=0.45u ng=12
v20 d20 vcm dc {vds}
v40 d40 vcm dc {vds}
v60 d60 vcm dc {vds}
v80 d80 vcm dc {vds}
vi40 e40 vcm dc {vds}
vi60 e60 vcm dc {vds}

* off: gate at vss, drain at vcm with a 1 v ac drive, source at vcm
xoff60 f60 0 vcm 0 sg13_hv_nmos w=60u l=0.45u ng=12
voff f60 0 dc {vcm} ac 1

.control
op
let ron20 = -1e-3 / i(v20)
let ron40 = -1e-3 / i(v40)
let ron60 = -1e-3 / i(v60)
let ron80 = -1e-3 / i(v80)
let ron_iso40 = -1e-3 / i(vi40)
let ron_iso60 = -1e-3 / i(vi60)
print ron20 ron40 ron60 ron80 ron_iso40 ron_iso60
ac lin 1 1meg 1meg
let coff60_ff = abs(imag(i(voff))) / (2 * pi * 1e6) * 1e15
print coff60_ff
.endc
.end
