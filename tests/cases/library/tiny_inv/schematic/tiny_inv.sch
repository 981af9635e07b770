v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tiny_inv: an hv inverter (a test cell of RACER's hierarchy)} 0 -330 0 0 0.5 0.5 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -360 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -360 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -360 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -100 0 0 {name=MN l=tcleval($::racer(tinv_mn_l)) w=tcleval($::racer(tinv_mn_w)) ng=tcleval($::racer(tinv_mn_ng)) m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 -130 170 -130 {lab=Y}
C {lab_pin.sym} 170 -130 0 1 {name=l1 sig_type=std_logic lab=Y}
N 80 -70 170 -70 {lab=VSS}
C {lab_pin.sym} 170 -70 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 80 -100 170 -100 {lab=VSS}
C {lab_pin.sym} 170 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 40 -100 20 -100 {lab=A}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=MP l=tcleval($::racer(tinv_mp_l)) w=tcleval($::racer(tinv_mp_w)) ng=tcleval($::racer(tinv_mp_ng)) m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 -130 430 -130 {lab=VDD}
C {lab_pin.sym} 430 -130 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 340 -70 430 -70 {lab=Y}
C {lab_pin.sym} 430 -70 0 1 {name=l6 sig_type=std_logic lab=Y}
N 340 -100 430 -100 {lab=VDD}
C {lab_pin.sym} 430 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 300 -100 280 -100 {lab=A}
C {lab_pin.sym} 280 -100 0 0 {name=l8 sig_type=std_logic lab=A}
