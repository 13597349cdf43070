* wakeup_fe: detector, replica, cascodes, loads, terminations and gate bias
.subckt wakeup_fe vdd vss rfp rfn
xm1 dp rfp vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm2 dp rfn vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm3 rp vg vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xm4 rp vg vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xmb vg vg vss vss sg13_lv_nmos w=50u l=0.5u ng=5 m=2
xmc1 det vc dp vss sg13_lv_nmos w=40u l=2u ng=4 m=2
xmc3 ref vc rp vss sg13_lv_nmos w=40u l=2u ng=4 m=2
xmcb vc vc vg vss sg13_lv_nmos w=10u l=2u ng=1 m=4
xrl1a vdd det_a vss rhigh w=1u l=11u
xrl1b det_a det vss rhigh w=1u l=11u
xrl2a vdd ref_a vss rhigh w=1u l=11u
xrl2b ref_a ref vss rhigh w=1u l=11u
xrb1 vdd vc_b1 vss rhigh w=0.5u l=12.5u
xrb2 vc_b1 vc_b2 vss rhigh w=0.5u l=12.5u
xrb3 vc_b2 vc_b3 vss rhigh w=0.5u l=12.5u
xrb4 vc_b3 vc vss rhigh w=0.5u l=12.5u
xrt1 rfp vg vss rppd w=4u l=0.5u
xrt2 rfn vg vss rppd w=4u l=0.5u
xmc vdd vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=10
.ends
