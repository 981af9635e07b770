v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tiny_buf: two tiny_inv in series, a cmim load on Y (a test cell of RACER's hierarchy)} 0 -330 0 0 0.5 0.5 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -360 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -360 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -360 -110 0 0 {name=p4 lab=VSS}
C {tiny_inv.sym} 200 -100 0 0 {name=xI1}
N 80 -100 40 -100 {lab=A}
C {lab_pin.sym} 40 -100 0 0 {name=l1 sig_type=std_logic lab=A}
N 320 -100 360 -100 {lab=MID}
C {lab_pin.sym} 360 -100 0 1 {name=l2 sig_type=std_logic lab=MID}
N 200 -140 200 -180 {lab=VDD}
C {lab_pin.sym} 200 -180 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 200 -60 200 -20 {lab=VSS}
C {lab_pin.sym} 200 -20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {tiny_inv.sym} 600 -100 0 0 {name=xI2}
N 480 -100 440 -100 {lab=MID}
C {lab_pin.sym} 440 -100 0 0 {name=l5 sig_type=std_logic lab=MID}
N 720 -100 760 -100 {lab=Y}
C {lab_pin.sym} 760 -100 0 1 {name=l6 sig_type=std_logic lab=Y}
N 600 -140 600 -180 {lab=VDD}
C {lab_pin.sym} 600 -180 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 600 -60 600 -20 {lab=VSS}
C {lab_pin.sym} 600 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CL model=cap_cmim w=tcleval($::racer(tbuf_cl_w)) l=tcleval($::racer(tbuf_cl_l)) m=1 spiceprefix=X}
N 1000 -130 1000 -160 {lab=Y}
C {lab_pin.sym} 1000 -160 0 1 {name=l9 sig_type=std_logic lab=Y}
N 1000 -70 1000 -40 {lab=VSS}
C {lab_pin.sym} 1000 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}
