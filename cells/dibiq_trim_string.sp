* tapped r2 or r3 with its tap switches, written by tools/trim_ladder.py --r 7957.75 --width 10e-6 --switch 91 --offset 449 --low 0.8002 --high 1.2452 --switch-width 40e-6 --switch-fingers 8 --netlist cells/dibiq_trim_string.sp
.subckt dibiq_trim_string x vcm vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
xp0 x n0 vss rppd w=10u l=241.435u b=0
xp1 n0 n1 vss rppd w=10u l=3.205u b=0
xp2 n1 n2 vss rppd w=10u l=3.255u b=0
xp3 n2 n3 vss rppd w=10u l=3.31u b=0
xp4 n3 n4 vss rppd w=10u l=3.365u b=0
xp5 n4 n5 vss rppd w=10u l=3.42u b=0
xp6 n5 n6 vss rppd w=10u l=3.475u b=0
xp7 n6 n7 vss rppd w=10u l=3.535u b=0
xp8 n7 n8 vss rppd w=10u l=3.59u b=0
xp9 n8 n9 vss rppd w=10u l=3.65u b=0
xp10 n9 n10 vss rppd w=10u l=3.71u b=0
xp11 n10 n11 vss rppd w=10u l=3.77u b=0
xp12 n11 n12 vss rppd w=10u l=3.835u b=0
xp13 n12 n13 vss rppd w=10u l=3.895u b=0
xp14 n13 n14 vss rppd w=10u l=3.96u b=0
xp15 n14 n15 vss rppd w=10u l=4.025u b=0
xp16 n15 n16 vss rppd w=10u l=4.09u b=0
xp17 n16 n17 vss rppd w=10u l=4.155u b=0
xp18 n17 n18 vss rppd w=10u l=4.225u b=0
xp19 n18 n19 vss rppd w=10u l=4.29u b=0
xp20 n19 n20 vss rppd w=10u l=4.36u b=0
xp21 n20 n21 vss rppd w=10u l=4.43u b=0
xp22 n21 n22 vss rppd w=10u l=4.505u b=0
xp23 n22 n23 vss rppd w=10u l=4.575u b=0
xp24 n23 n24 vss rppd w=10u l=4.65u b=0
xp25 n24 n25 vss rppd w=10u l=4.725u b=0
xp26 n25 n26 vss rppd w=10u l=4.8u b=0
xp27 n26 n27 vss rppd w=10u l=4.88u b=0
xp28 n27 n28 vss rppd w=10u l=4.955u b=0
xp29 n28 n29 vss rppd w=10u l=5.035u b=0
xp30 n29 n30 vss rppd w=10u l=5.115u b=0
xp31 n30 n31 vss rppd w=10u l=5.2u b=0
xs0 n0 t0 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs1 n1 t1 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs2 n2 t2 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs3 n3 t3 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs4 n4 t4 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs5 n5 t5 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs6 n6 t6 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs7 n7 t7 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs8 n8 t8 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs9 n9 t9 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs10 n10 t10 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs11 n11 t11 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs12 n12 t12 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs13 n13 t13 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs14 n14 t14 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs15 n15 t15 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs16 n16 t16 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs17 n17 t17 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs18 n18 t18 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs19 n19 t19 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs20 n20 t20 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs21 n21 t21 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs22 n22 t22 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs23 n23 t23 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs24 n24 t24 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs25 n25 t25 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs26 n26 t26 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs27 n27 t27 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs28 n28 t28 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs29 n29 t29 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs30 n30 t30 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
xs31 n31 t31 vcm vss sg13_hv_nmos w=40u l=0.45u ng=8
.ends dibiq_trim_string
