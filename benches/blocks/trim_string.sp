dibiq trim string, resistance from x to vcm at every code

xstring x vcm 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 dibiq_trim_string
.include cells/dibiq_trim_string.sp

* 1 mv across, one tap gate at vdd at a time
vcm vcm 0 dc {vcm}
vx x vcm dc 1e-3
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vt6 t6 0 dc 0
vt7 t7 0 dc 0
vt8 t8 0 dc 0
vt9 t9 0 dc 0
vt10 t10 0 dc 0
vt11 t11 0 dc 0
vt12 t12 0 dc 0
vt13 t13 0 dc 0
vt14 t14 0 dc 0
vt15 t15 0 dc 0
vt16 t16 0 dc 0
vt17 t17 0 dc 0
vt18 t18 0 dc 0
vt19 t19 0 dc 0
vt20 t20 0 dc 0
vt21 t21 0 dc 0
vt22 t22 0 dc 0
vt23 t23 0 dc 0
vt24 t24 0 dc 0
vt25 t25 0 dc 0
vt26 t26 0 dc 0
vt27 t27 0 dc 0
vt28 t28 0 dc 0
vt29 t29 0 dc 0
vt30 t30 0 dc 0
vt31 t31 0 dc 0

.csparam vgate={vdd}

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vt$code dc = $&vgate
  op
  let r_kohm_code$code = -1e-3 / i(vx) / 1e3
  print r_kohm_code$code
  alter vt$code dc = 0
end
.endc
.end
