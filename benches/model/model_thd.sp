dibiq model thd, {amp} V peak at {freq} Hz about vcm through 1 kohm

xmodel vin lp bp hp vcm vdd vss dibiq_model
.include cells/dibiq_core.sp

* amp (V peak) and freq (Hz) come from the composing tool (tools/sweeps.py) as .param lines.
* 10 us or two periods to settle, whichever is longer, then the five periods that are measured;
* the step is a thousandth of a period: v(vin) reads -155 dBc, and lp moves under 0.002 dB
* at 0.8 Vpp from a step twice as coarse to one four times finer
.param tsettle={max(10u, 2/freq)}
.param tstop={tsettle + 5/freq}
.param tmax={1/(1000*freq)}

* supplies and reference
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vcm vcm 0 dc {vcm}

* source through 1 kohm, loads
vsrc src 0 dc {vcm} sin({vcm} {amp} {freq} 0 0 0)
rsrc src vin 1k
clp lp 0 1p
chp hp 0 50f
cbp bp 0 50f

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(lp)
run
wrdata model_thd.txt v(vin) v(lp)
.endc
.end
