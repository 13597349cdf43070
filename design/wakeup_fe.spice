* wakeup_fe: detector, replica, loads, terminations and gate bias
.subckt wakeup_fe vdd vss rfp rfn
xm1 det rfp vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm2 det rfn vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm3 ref vg vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm4 ref vg vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xmb vg vg vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xrl1a vdd det_a vss rhigh w=1u l=10u
xrl1b det_a det vss rhigh w=1u l=10u
xrl2a vdd ref_a vss rhigh w=1u l=10u
xrl2b ref_a ref vss rhigh w=1u l=10u
xrb1 vdd vg_b1 vss rhigh w=0.5u l=33u
xrb2 vg_b1 vg_b2 vss rhigh w=0.5u l=33u
xrb3 vg_b2 vg_b3 vss rhigh w=0.5u l=33u
xrb4 vg_b3 vg vss rhigh w=0.5u l=33u
xrt1 rfp vg vss rppd w=4u l=0.5u
xrt2 rfn vg vss rppd w=4u l=0.5u
xmc vdd vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=10
.ends
