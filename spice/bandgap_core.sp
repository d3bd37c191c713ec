* Bandgap core

.subckt bandgap_core a b ta tb vss

* pnp array
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40  ; one unit, centre of the 3 x 3 array
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40  ; eight units for dVbe = Vt ln 8
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1
xr1_1 b r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=28.5  ; 6.8 kOhm unit, 1.41 um wide for matching; 8 in series for 1 uA of PTAT current
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr1_8 r1_7 e2 vss sky130_fd_pr__res_high_po w=1.41 l=28.5

* R2a and R2b, Q1 side
xr2a1_1 a r2a1_1 vss sky130_fd_pr__res_high_po w=1.41 l=28.5  ; R2 = 84 units, R2/R1 set for the flattest V(t16) over temperature
xr2a1_2 r2a1_1 r2a1_2 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_3 r2a1_2 r2a1_3 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_4 r2a1_3 r2a1_4 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_5 r2a1_4 r2a1_5 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_6 r2a1_5 r2a1_6 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_7 r2a1_6 r2a1_7 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_8 r2a1_7 r2a1_8 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_9 r2a1_8 r2a1_9 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_10 r2a1_9 r2a1_10 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_11 r2a1_10 r2a1_11 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_12 r2a1_11 r2a1_12 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_13 r2a1_12 r2a1_13 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_14 r2a1_13 r2a1_14 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_15 r2a1_14 r2a1_15 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_16 r2a1_15 r2a1_16 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_17 r2a1_16 r2a1_17 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_18 r2a1_17 r2a1_18 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_19 r2a1_18 r2a1_19 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_20 r2a1_19 r2a1_20 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_21 r2a1_20 r2a1_21 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_22 r2a1_21 r2a1_22 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_23 r2a1_22 r2a1_23 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_24 r2a1_23 r2a1_24 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_25 r2a1_24 r2a1_25 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_26 r2a1_25 r2a1_26 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_27 r2a1_26 r2a1_27 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_28 r2a1_27 r2a1_28 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_29 r2a1_28 r2a1_29 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_30 r2a1_29 r2a1_30 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_31 r2a1_30 r2a1_31 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_32 r2a1_31 r2a1_32 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_33 r2a1_32 r2a1_33 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_34 r2a1_33 r2a1_34 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_35 r2a1_34 r2a1_35 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_36 r2a1_35 r2a1_36 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_37 r2a1_36 r2a1_37 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_38 r2a1_37 r2a1_38 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_39 r2a1_38 r2a1_39 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a1_40 r2a1_39 ta vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_1 ta r2b1_1 vss sky130_fd_pr__res_high_po w=1.41 l=28.5  ; 44 of 84 units, so ta sits just above Vbe/2 for pair headroom at ff 85 C
xr2b1_2 r2b1_1 r2b1_2 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_3 r2b1_2 r2b1_3 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_4 r2b1_3 r2b1_4 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_5 r2b1_4 r2b1_5 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_6 r2b1_5 r2b1_6 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_7 r2b1_6 r2b1_7 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_8 r2b1_7 r2b1_8 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_9 r2b1_8 r2b1_9 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_10 r2b1_9 r2b1_10 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_11 r2b1_10 r2b1_11 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_12 r2b1_11 r2b1_12 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_13 r2b1_12 r2b1_13 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_14 r2b1_13 r2b1_14 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_15 r2b1_14 r2b1_15 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_16 r2b1_15 r2b1_16 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_17 r2b1_16 r2b1_17 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_18 r2b1_17 r2b1_18 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_19 r2b1_18 r2b1_19 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_20 r2b1_19 r2b1_20 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_21 r2b1_20 r2b1_21 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_22 r2b1_21 r2b1_22 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_23 r2b1_22 r2b1_23 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_24 r2b1_23 r2b1_24 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_25 r2b1_24 r2b1_25 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_26 r2b1_25 r2b1_26 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_27 r2b1_26 r2b1_27 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_28 r2b1_27 r2b1_28 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_29 r2b1_28 r2b1_29 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_30 r2b1_29 r2b1_30 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_31 r2b1_30 r2b1_31 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_32 r2b1_31 r2b1_32 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_33 r2b1_32 r2b1_33 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_34 r2b1_33 r2b1_34 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_35 r2b1_34 r2b1_35 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_36 r2b1_35 r2b1_36 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_37 r2b1_36 r2b1_37 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_38 r2b1_37 r2b1_38 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_39 r2b1_38 r2b1_39 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_40 r2b1_39 r2b1_40 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_41 r2b1_40 r2b1_41 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_42 r2b1_41 r2b1_42 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_43 r2b1_42 r2b1_43 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b1_44 r2b1_43 vss vss sky130_fd_pr__res_high_po w=1.41 l=28.5

* R2a and R2b, Q2 side
xr2a2_1 b r2a2_1 vss sky130_fd_pr__res_high_po w=1.41 l=28.5  ; same split as the Q1 side
xr2a2_2 r2a2_1 r2a2_2 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_3 r2a2_2 r2a2_3 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_4 r2a2_3 r2a2_4 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_5 r2a2_4 r2a2_5 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_6 r2a2_5 r2a2_6 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_7 r2a2_6 r2a2_7 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_8 r2a2_7 r2a2_8 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_9 r2a2_8 r2a2_9 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_10 r2a2_9 r2a2_10 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_11 r2a2_10 r2a2_11 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_12 r2a2_11 r2a2_12 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_13 r2a2_12 r2a2_13 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_14 r2a2_13 r2a2_14 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_15 r2a2_14 r2a2_15 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_16 r2a2_15 r2a2_16 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_17 r2a2_16 r2a2_17 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_18 r2a2_17 r2a2_18 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_19 r2a2_18 r2a2_19 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_20 r2a2_19 r2a2_20 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_21 r2a2_20 r2a2_21 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_22 r2a2_21 r2a2_22 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_23 r2a2_22 r2a2_23 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_24 r2a2_23 r2a2_24 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_25 r2a2_24 r2a2_25 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_26 r2a2_25 r2a2_26 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_27 r2a2_26 r2a2_27 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_28 r2a2_27 r2a2_28 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_29 r2a2_28 r2a2_29 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_30 r2a2_29 r2a2_30 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_31 r2a2_30 r2a2_31 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_32 r2a2_31 r2a2_32 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_33 r2a2_32 r2a2_33 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_34 r2a2_33 r2a2_34 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_35 r2a2_34 r2a2_35 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_36 r2a2_35 r2a2_36 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_37 r2a2_36 r2a2_37 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_38 r2a2_37 r2a2_38 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_39 r2a2_38 r2a2_39 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2a2_40 r2a2_39 tb vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_1 tb r2b2_1 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_2 r2b2_1 r2b2_2 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_3 r2b2_2 r2b2_3 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_4 r2b2_3 r2b2_4 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_5 r2b2_4 r2b2_5 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_6 r2b2_5 r2b2_6 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_7 r2b2_6 r2b2_7 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_8 r2b2_7 r2b2_8 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_9 r2b2_8 r2b2_9 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_10 r2b2_9 r2b2_10 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_11 r2b2_10 r2b2_11 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_12 r2b2_11 r2b2_12 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_13 r2b2_12 r2b2_13 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_14 r2b2_13 r2b2_14 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_15 r2b2_14 r2b2_15 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_16 r2b2_15 r2b2_16 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_17 r2b2_16 r2b2_17 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_18 r2b2_17 r2b2_18 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_19 r2b2_18 r2b2_19 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_20 r2b2_19 r2b2_20 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_21 r2b2_20 r2b2_21 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_22 r2b2_21 r2b2_22 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_23 r2b2_22 r2b2_23 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_24 r2b2_23 r2b2_24 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_25 r2b2_24 r2b2_25 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_26 r2b2_25 r2b2_26 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_27 r2b2_26 r2b2_27 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_28 r2b2_27 r2b2_28 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_29 r2b2_28 r2b2_29 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_30 r2b2_29 r2b2_30 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_31 r2b2_30 r2b2_31 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_32 r2b2_31 r2b2_32 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_33 r2b2_32 r2b2_33 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_34 r2b2_33 r2b2_34 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_35 r2b2_34 r2b2_35 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_36 r2b2_35 r2b2_36 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_37 r2b2_36 r2b2_37 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_38 r2b2_37 r2b2_38 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_39 r2b2_38 r2b2_39 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_40 r2b2_39 r2b2_40 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_41 r2b2_40 r2b2_41 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_42 r2b2_41 r2b2_42 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_43 r2b2_42 r2b2_43 vss sky130_fd_pr__res_high_po w=1.41 l=28.5
xr2b2_44 r2b2_43 vss vss sky130_fd_pr__res_high_po w=1.41 l=28.5

* row-end dummies
xrd_1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=28.5  ; one at each end of the drawn row, so the outer units etch like the inner ones
xrd_2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=28.5

.ends bandgap_core
