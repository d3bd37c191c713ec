* Tap string at the branch current
.include @HEADER@
.include @CELLS@

istring 0 t31 dc @CURRENT@
xstring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 tap_string

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
wrdata string.txt v(t0) v(t16) v(t31)
.endc
.end
