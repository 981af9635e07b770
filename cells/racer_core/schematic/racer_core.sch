v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {racer_core: charge-redistribution capacitance readout core (IHP SG13G2)} 0 -330 0 0 0.6 0.6 {}
T {No size is typed here: W, L and cmim w/l read ::racer(...) from build/sizing/sizes.tcl (racer size); each cap's units=<key> is its unit count,} 0 -290 0 0 0.3 0.3 {}
T {expanded into that many unit instances by `racer netlist` (the dummy count comes from the layout's array rule). Netlist with `racer netlist`.} 0 -270 0 0 0.3 0.3 {}
C {iopin.sym} -360 -200 0 0 {name=p1 lab=VX}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=VDAC}
C {iopin.sym} -360 -140 0 0 {name=p3 lab=VFB}
C {iopin.sym} -360 -110 0 0 {name=p4 lab=PR}
C {iopin.sym} -360 -80 0 0 {name=p5 lab=PS}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 10 0 0 {name=p8 lab=VREFN}
C {ipin.sym} -300 40 0 0 {name=p9 lab=S1P}
C {ipin.sym} -300 70 0 0 {name=p10 lab=S1M}
C {ipin.sym} -300 100 0 0 {name=p11 lab=S1N}
C {ipin.sym} -300 130 0 0 {name=p12 lab=S2P}
C {ipin.sym} -300 160 0 0 {name=p13 lab=S2M}
C {ipin.sym} -300 190 0 0 {name=p14 lab=S2N}
C {ipin.sym} -300 220 0 0 {name=p15 lab=S3}
C {iopin.sym} -360 250 0 0 {name=p16 lab=VDD}
C {iopin.sym} -360 280 0 0 {name=p17 lab=VSS}
T {capacitor array (cmim: PLUS = TopMetal1 top plate, MINUS = Metal5)} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 60 -100 0 0 {name=CS model=cap_cmim w=tcleval($::racer(unit_cs_w)) l=tcleval($::racer(unit_cs_l)) m=1 spiceprefix=X units=unit_cs_n}
N 60 -130 60 -160 {lab=PS}
C {lab_pin.sym} 60 -160 0 1 {name=l1 sig_type=std_logic lab=PS}
N 60 -70 60 -40 {lab=VX}
C {lab_pin.sym} 60 -40 0 1 {name=l2 sig_type=std_logic lab=VX}
T {tcleval(C_S: $::racer(unit_cs_n) units of $::racer(unit_cs_w) x $::racer(unit_cs_l))} 30 -20 0 0 0.3 0.3 { floater=true}
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=CR model=cap_cmim w=tcleval($::racer(unit_cr_w)) l=tcleval($::racer(unit_cr_l)) m=1 spiceprefix=X units=unit_cr_n}
N 480 -130 480 -160 {lab=PR}
C {lab_pin.sym} 480 -160 0 1 {name=l3 sig_type=std_logic lab=PR}
N 480 -70 480 -40 {lab=VX}
C {lab_pin.sym} 480 -40 0 1 {name=l4 sig_type=std_logic lab=VX}
T {tcleval(C_R: $::racer(unit_cr_n) units of $::racer(unit_cr_w) x $::racer(unit_cr_l))} 450 -20 0 0 0.3 0.3 { floater=true}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CC model=cap_cmim w=tcleval($::racer(unit_cc_w)) l=tcleval($::racer(unit_cc_l)) m=1 spiceprefix=X units=unit_cc_n}
N 900 -130 900 -160 {lab=VDAC}
C {lab_pin.sym} 900 -160 0 1 {name=l5 sig_type=std_logic lab=VDAC}
N 900 -70 900 -40 {lab=VX}
C {lab_pin.sym} 900 -40 0 1 {name=l6 sig_type=std_logic lab=VX}
T {tcleval(C_C: $::racer(unit_cc_n) units of $::racer(unit_cc_w) x $::racer(unit_cc_l))} 870 -20 0 0 0.3 0.3 { floater=true}
C {sg13g2_pr/cap_cmim.sym} 1320 -100 0 0 {name=CD model=cap_cmim w=tcleval($::racer(unit_dummy_w)) l=tcleval($::racer(unit_dummy_l)) m=1 spiceprefix=X units=unit_dummy_n}
N 1320 -130 1320 -160 {lab=VCM}
C {lab_pin.sym} 1320 -160 0 1 {name=l7 sig_type=std_logic lab=VCM}
N 1320 -70 1320 -40 {lab=VSS}
C {lab_pin.sym} 1320 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tcleval(dummies: $::racer(unit_dummy_n) units of $::racer(unit_dummy_w) x $::racer(unit_dummy_l))} 1290 -20 0 0 0.3 0.3 { floater=true}
T {switches: transmission gates (nmos bulk VSS, pmos bulk VDD)} 0 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 160 0 0 {name=MN_S1P l=tcleval($::racer(s12_ln)) w=tcleval($::racer(s12_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 130 170 130 {lab=PR}
C {lab_pin.sym} 170 130 0 1 {name=l9 sig_type=std_logic lab=PR}
N 80 190 170 190 {lab=VREFP}
C {lab_pin.sym} 170 190 0 1 {name=l10 sig_type=std_logic lab=VREFP}
N 80 160 170 160 {lab=VSS}
C {lab_pin.sym} 170 160 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 40 160 20 160 {lab=S1P}
C {lab_pin.sym} 20 160 0 0 {name=l12 sig_type=std_logic lab=S1P}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 280 0 0 {name=MP_S1P l=tcleval($::racer(s12_lp)) w=tcleval($::racer(s12_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 250 170 250 {lab=PR}
C {lab_pin.sym} 170 250 0 1 {name=l13 sig_type=std_logic lab=PR}
N 80 310 170 310 {lab=VREFP}
C {lab_pin.sym} 170 310 0 1 {name=l14 sig_type=std_logic lab=VREFP}
N 80 280 170 280 {lab=VDD}
C {lab_pin.sym} 170 280 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 40 280 20 280 {lab=S1P_B}
C {lab_pin.sym} 20 280 0 0 {name=l16 sig_type=std_logic lab=S1P_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 160 0 0 {name=MN_S1M l=tcleval($::racer(s12_ln)) w=tcleval($::racer(s12_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 130 470 130 {lab=PR}
C {lab_pin.sym} 470 130 0 1 {name=l17 sig_type=std_logic lab=PR}
N 380 190 470 190 {lab=VCM}
C {lab_pin.sym} 470 190 0 1 {name=l18 sig_type=std_logic lab=VCM}
N 380 160 470 160 {lab=VSS}
C {lab_pin.sym} 470 160 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 340 160 320 160 {lab=S1M}
C {lab_pin.sym} 320 160 0 0 {name=l20 sig_type=std_logic lab=S1M}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 280 0 0 {name=MP_S1M l=tcleval($::racer(s12_lp)) w=tcleval($::racer(s12_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 250 470 250 {lab=PR}
C {lab_pin.sym} 470 250 0 1 {name=l21 sig_type=std_logic lab=PR}
N 380 310 470 310 {lab=VCM}
C {lab_pin.sym} 470 310 0 1 {name=l22 sig_type=std_logic lab=VCM}
N 380 280 470 280 {lab=VDD}
C {lab_pin.sym} 470 280 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 340 280 320 280 {lab=S1M_B}
C {lab_pin.sym} 320 280 0 0 {name=l24 sig_type=std_logic lab=S1M_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 160 0 0 {name=MN_S1N l=tcleval($::racer(s12_ln)) w=tcleval($::racer(s12_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 130 770 130 {lab=PR}
C {lab_pin.sym} 770 130 0 1 {name=l25 sig_type=std_logic lab=PR}
N 680 190 770 190 {lab=VREFN}
C {lab_pin.sym} 770 190 0 1 {name=l26 sig_type=std_logic lab=VREFN}
N 680 160 770 160 {lab=VSS}
C {lab_pin.sym} 770 160 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 640 160 620 160 {lab=S1N}
C {lab_pin.sym} 620 160 0 0 {name=l28 sig_type=std_logic lab=S1N}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 280 0 0 {name=MP_S1N l=tcleval($::racer(s12_lp)) w=tcleval($::racer(s12_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 250 770 250 {lab=PR}
C {lab_pin.sym} 770 250 0 1 {name=l29 sig_type=std_logic lab=PR}
N 680 310 770 310 {lab=VREFN}
C {lab_pin.sym} 770 310 0 1 {name=l30 sig_type=std_logic lab=VREFN}
N 680 280 770 280 {lab=VDD}
C {lab_pin.sym} 770 280 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 640 280 620 280 {lab=S1N_B}
C {lab_pin.sym} 620 280 0 0 {name=l32 sig_type=std_logic lab=S1N_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 160 0 0 {name=MN_S2P l=tcleval($::racer(s12_ln)) w=tcleval($::racer(s12_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 130 1070 130 {lab=PS}
C {lab_pin.sym} 1070 130 0 1 {name=l33 sig_type=std_logic lab=PS}
N 980 190 1070 190 {lab=VREFP}
C {lab_pin.sym} 1070 190 0 1 {name=l34 sig_type=std_logic lab=VREFP}
N 980 160 1070 160 {lab=VSS}
C {lab_pin.sym} 1070 160 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 940 160 920 160 {lab=S2P}
C {lab_pin.sym} 920 160 0 0 {name=l36 sig_type=std_logic lab=S2P}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 280 0 0 {name=MP_S2P l=tcleval($::racer(s12_lp)) w=tcleval($::racer(s12_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 250 1070 250 {lab=PS}
C {lab_pin.sym} 1070 250 0 1 {name=l37 sig_type=std_logic lab=PS}
N 980 310 1070 310 {lab=VREFP}
C {lab_pin.sym} 1070 310 0 1 {name=l38 sig_type=std_logic lab=VREFP}
N 980 280 1070 280 {lab=VDD}
C {lab_pin.sym} 1070 280 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 940 280 920 280 {lab=S2P_B}
C {lab_pin.sym} 920 280 0 0 {name=l40 sig_type=std_logic lab=S2P_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MN_S2M l=tcleval($::racer(s12_ln)) w=tcleval($::racer(s12_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 130 1370 130 {lab=PS}
C {lab_pin.sym} 1370 130 0 1 {name=l41 sig_type=std_logic lab=PS}
N 1280 190 1370 190 {lab=VCM}
C {lab_pin.sym} 1370 190 0 1 {name=l42 sig_type=std_logic lab=VCM}
N 1280 160 1370 160 {lab=VSS}
C {lab_pin.sym} 1370 160 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1240 160 1220 160 {lab=S2M}
C {lab_pin.sym} 1220 160 0 0 {name=l44 sig_type=std_logic lab=S2M}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 280 0 0 {name=MP_S2M l=tcleval($::racer(s12_lp)) w=tcleval($::racer(s12_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 250 1370 250 {lab=PS}
C {lab_pin.sym} 1370 250 0 1 {name=l45 sig_type=std_logic lab=PS}
N 1280 310 1370 310 {lab=VCM}
C {lab_pin.sym} 1370 310 0 1 {name=l46 sig_type=std_logic lab=VCM}
N 1280 280 1370 280 {lab=VDD}
C {lab_pin.sym} 1370 280 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1240 280 1220 280 {lab=S2M_B}
C {lab_pin.sym} 1220 280 0 0 {name=l48 sig_type=std_logic lab=S2M_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MN_S2N l=tcleval($::racer(s12_ln)) w=tcleval($::racer(s12_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 130 1670 130 {lab=PS}
C {lab_pin.sym} 1670 130 0 1 {name=l49 sig_type=std_logic lab=PS}
N 1580 190 1670 190 {lab=VREFN}
C {lab_pin.sym} 1670 190 0 1 {name=l50 sig_type=std_logic lab=VREFN}
N 1580 160 1670 160 {lab=VSS}
C {lab_pin.sym} 1670 160 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1540 160 1520 160 {lab=S2N}
C {lab_pin.sym} 1520 160 0 0 {name=l52 sig_type=std_logic lab=S2N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 280 0 0 {name=MP_S2N l=tcleval($::racer(s12_lp)) w=tcleval($::racer(s12_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 250 1670 250 {lab=PS}
C {lab_pin.sym} 1670 250 0 1 {name=l53 sig_type=std_logic lab=PS}
N 1580 310 1670 310 {lab=VREFN}
C {lab_pin.sym} 1670 310 0 1 {name=l54 sig_type=std_logic lab=VREFN}
N 1580 280 1670 280 {lab=VDD}
C {lab_pin.sym} 1670 280 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 1540 280 1520 280 {lab=S2N_B}
C {lab_pin.sym} 1520 280 0 0 {name=l56 sig_type=std_logic lab=S2N_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 160 0 0 {name=MN_S3 l=tcleval($::racer(s3_ln)) w=tcleval($::racer(s3_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 130 1970 130 {lab=VX}
C {lab_pin.sym} 1970 130 0 1 {name=l57 sig_type=std_logic lab=VX}
N 1880 190 1970 190 {lab=VFB}
C {lab_pin.sym} 1970 190 0 1 {name=l58 sig_type=std_logic lab=VFB}
N 1880 160 1970 160 {lab=VSS}
C {lab_pin.sym} 1970 160 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 1840 160 1820 160 {lab=S3}
C {lab_pin.sym} 1820 160 0 0 {name=l60 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 280 0 0 {name=MP_S3 l=tcleval($::racer(s3_lp)) w=tcleval($::racer(s3_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 250 1970 250 {lab=VX}
C {lab_pin.sym} 1970 250 0 1 {name=l61 sig_type=std_logic lab=VX}
N 1880 310 1970 310 {lab=VFB}
C {lab_pin.sym} 1970 310 0 1 {name=l62 sig_type=std_logic lab=VFB}
N 1880 280 1970 280 {lab=VDD}
C {lab_pin.sym} 1970 280 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1840 280 1820 280 {lab=S3_B}
C {lab_pin.sym} 1820 280 0 0 {name=l64 sig_type=std_logic lab=S3_B}
T {control inverters} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 470 0 0 {name=MPI_S1P l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 570 0 0 {name=MNI_S1P l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 440 190 440 {lab=VDD}
C {lab_pin.sym} 190 440 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 100 470 190 470 {lab=VDD}
C {lab_pin.sym} 190 470 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 100 600 190 600 {lab=VSS}
C {lab_pin.sym} 190 600 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 100 570 190 570 {lab=VSS}
C {lab_pin.sym} 190 570 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 100 500 100 520 {lab=S1P_B}
N 100 520 100 540 {lab=S1P_B}
N 100 520 170 520 {lab=S1P_B}
C {lab_pin.sym} 170 520 0 1 {name=l69 sig_type=std_logic lab=S1P_B}
N 60 470 40 470 {lab=S1P}
N 40 470 40 520 {lab=S1P}
N 40 520 40 570 {lab=S1P}
N 40 570 60 570 {lab=S1P}
N 40 520 20 520 {lab=S1P}
C {lab_pin.sym} 20 520 0 0 {name=l70 sig_type=std_logic lab=S1P}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 470 0 0 {name=MPI_S1M l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 570 0 0 {name=MNI_S1M l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 440 490 440 {lab=VDD}
C {lab_pin.sym} 490 440 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 400 470 490 470 {lab=VDD}
C {lab_pin.sym} 490 470 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 400 600 490 600 {lab=VSS}
C {lab_pin.sym} 490 600 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 400 570 490 570 {lab=VSS}
C {lab_pin.sym} 490 570 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 400 500 400 520 {lab=S1M_B}
N 400 520 400 540 {lab=S1M_B}
N 400 520 470 520 {lab=S1M_B}
C {lab_pin.sym} 470 520 0 1 {name=l75 sig_type=std_logic lab=S1M_B}
N 360 470 340 470 {lab=S1M}
N 340 470 340 520 {lab=S1M}
N 340 520 340 570 {lab=S1M}
N 340 570 360 570 {lab=S1M}
N 340 520 320 520 {lab=S1M}
C {lab_pin.sym} 320 520 0 0 {name=l76 sig_type=std_logic lab=S1M}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 470 0 0 {name=MPI_S1N l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 570 0 0 {name=MNI_S1N l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 440 790 440 {lab=VDD}
C {lab_pin.sym} 790 440 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 700 470 790 470 {lab=VDD}
C {lab_pin.sym} 790 470 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 700 600 790 600 {lab=VSS}
C {lab_pin.sym} 790 600 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 700 570 790 570 {lab=VSS}
C {lab_pin.sym} 790 570 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 700 500 700 520 {lab=S1N_B}
N 700 520 700 540 {lab=S1N_B}
N 700 520 770 520 {lab=S1N_B}
C {lab_pin.sym} 770 520 0 1 {name=l81 sig_type=std_logic lab=S1N_B}
N 660 470 640 470 {lab=S1N}
N 640 470 640 520 {lab=S1N}
N 640 520 640 570 {lab=S1N}
N 640 570 660 570 {lab=S1N}
N 640 520 620 520 {lab=S1N}
C {lab_pin.sym} 620 520 0 0 {name=l82 sig_type=std_logic lab=S1N}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 470 0 0 {name=MPI_S2P l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 570 0 0 {name=MNI_S2P l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 440 1090 440 {lab=VDD}
C {lab_pin.sym} 1090 440 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1000 470 1090 470 {lab=VDD}
C {lab_pin.sym} 1090 470 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 1000 600 1090 600 {lab=VSS}
C {lab_pin.sym} 1090 600 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 1000 570 1090 570 {lab=VSS}
C {lab_pin.sym} 1090 570 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1000 500 1000 520 {lab=S2P_B}
N 1000 520 1000 540 {lab=S2P_B}
N 1000 520 1070 520 {lab=S2P_B}
C {lab_pin.sym} 1070 520 0 1 {name=l87 sig_type=std_logic lab=S2P_B}
N 960 470 940 470 {lab=S2P}
N 940 470 940 520 {lab=S2P}
N 940 520 940 570 {lab=S2P}
N 940 570 960 570 {lab=S2P}
N 940 520 920 520 {lab=S2P}
C {lab_pin.sym} 920 520 0 0 {name=l88 sig_type=std_logic lab=S2P}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 470 0 0 {name=MPI_S2M l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 570 0 0 {name=MNI_S2M l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 440 1390 440 {lab=VDD}
C {lab_pin.sym} 1390 440 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 1300 470 1390 470 {lab=VDD}
C {lab_pin.sym} 1390 470 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 1300 600 1390 600 {lab=VSS}
C {lab_pin.sym} 1390 600 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1300 570 1390 570 {lab=VSS}
C {lab_pin.sym} 1390 570 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 1300 500 1300 520 {lab=S2M_B}
N 1300 520 1300 540 {lab=S2M_B}
N 1300 520 1370 520 {lab=S2M_B}
C {lab_pin.sym} 1370 520 0 1 {name=l93 sig_type=std_logic lab=S2M_B}
N 1260 470 1240 470 {lab=S2M}
N 1240 470 1240 520 {lab=S2M}
N 1240 520 1240 570 {lab=S2M}
N 1240 570 1260 570 {lab=S2M}
N 1240 520 1220 520 {lab=S2M}
C {lab_pin.sym} 1220 520 0 0 {name=l94 sig_type=std_logic lab=S2M}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 470 0 0 {name=MPI_S2N l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 570 0 0 {name=MNI_S2N l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1600 440 1690 440 {lab=VDD}
C {lab_pin.sym} 1690 440 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 1600 470 1690 470 {lab=VDD}
C {lab_pin.sym} 1690 470 0 1 {name=l96 sig_type=std_logic lab=VDD}
N 1600 600 1690 600 {lab=VSS}
C {lab_pin.sym} 1690 600 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1600 570 1690 570 {lab=VSS}
C {lab_pin.sym} 1690 570 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1600 500 1600 520 {lab=S2N_B}
N 1600 520 1600 540 {lab=S2N_B}
N 1600 520 1670 520 {lab=S2N_B}
C {lab_pin.sym} 1670 520 0 1 {name=l99 sig_type=std_logic lab=S2N_B}
N 1560 470 1540 470 {lab=S2N}
N 1540 470 1540 520 {lab=S2N}
N 1540 520 1540 570 {lab=S2N}
N 1540 570 1560 570 {lab=S2N}
N 1540 520 1520 520 {lab=S2N}
C {lab_pin.sym} 1520 520 0 0 {name=l100 sig_type=std_logic lab=S2N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 470 0 0 {name=MPI_S3 l=tcleval($::racer(inv_lp)) w=tcleval($::racer(inv_wp)) ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 570 0 0 {name=MNI_S3 l=tcleval($::racer(inv_ln)) w=tcleval($::racer(inv_wn)) ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 440 1990 440 {lab=VDD}
C {lab_pin.sym} 1990 440 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 1900 470 1990 470 {lab=VDD}
C {lab_pin.sym} 1990 470 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 1900 600 1990 600 {lab=VSS}
C {lab_pin.sym} 1990 600 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1900 570 1990 570 {lab=VSS}
C {lab_pin.sym} 1990 570 0 1 {name=l104 sig_type=std_logic lab=VSS}
N 1900 500 1900 520 {lab=S3_B}
N 1900 520 1900 540 {lab=S3_B}
N 1900 520 1970 520 {lab=S3_B}
C {lab_pin.sym} 1970 520 0 1 {name=l105 sig_type=std_logic lab=S3_B}
N 1860 470 1840 470 {lab=S3}
N 1840 470 1840 520 {lab=S3}
N 1840 520 1840 570 {lab=S3}
N 1840 570 1860 570 {lab=S3}
N 1840 520 1820 520 {lab=S3}
C {lab_pin.sym} 1820 520 0 0 {name=l106 sig_type=std_logic lab=S3}
