v {xschem version=3.4.7 file_version=1.2
* integ: written by python3 -m batlad.xschem from design/lpf3.json; do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 700 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 260 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -240 300 0 1 {name=p5 lab=OUTP}
C {devices/opin.sym} -240 340 0 1 {name=p6 lab=OUTN}
C {devices/ipin.sym} -240 380 0 0 {name=p7 lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=mmP l=0.33u w=21.39u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 0 200 0 {lab=INP}
C {devices/lab_pin.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=INP}
N 260 0 270 0 {lab=VDD}
N 270 0 270 60 {lab=VDD}
C {devices/lab_pin.sym} 270 60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 260 -30 260 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=mcP l=0.15u w=45.99u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 200 200 200 {lab=VB}
C {devices/lab_pin.sym} 200 200 0 0 {name=l3 sig_type=std_logic lab=VB}
N 260 200 270 200 {lab=VDD}
N 270 200 270 260 {lab=VDD}
C {devices/lab_pin.sym} 270 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 260 30 260 100 {lab=XP}
N 260 100 260 170 {lab=XP}
C {devices/lab_pin.sym} 260 100 0 1 {name=l5 sig_type=std_logic lab=XP}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=mbP l=0.22u w=9.3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 600 200 600 {lab=BG}
C {devices/lab_pin.sym} 200 600 0 0 {name=l6 sig_type=std_logic lab=BG}
N 260 600 270 600 {lab=VSS}
N 270 600 270 660 {lab=VSS}
C {devices/lab_pin.sym} 270 660 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 260 630 260 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=mbcP l=0.15u w=58.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 400 200 400 {lab=IBIAS}
C {devices/lab_pin.sym} 200 400 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
N 260 400 270 400 {lab=VSS}
N 270 400 270 460 {lab=VSS}
C {devices/lab_pin.sym} 270 460 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 260 570 260 500 {lab=SP}
N 260 500 260 430 {lab=SP}
C {devices/lab_pin.sym} 260 500 0 1 {name=l10 sig_type=std_logic lab=SP}
N 260 230 260 300 {lab=INP}
N 260 300 260 370 {lab=INP}
C {devices/lab_pin.sym} 260 300 0 1 {name=l11 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=mfP l=0.33u w=21.39u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 0 440 0 {lab=INN}
C {devices/lab_pin.sym} 440 0 0 0 {name=l12 sig_type=std_logic lab=INN}
N 500 0 510 0 {lab=VDD}
N 510 0 510 60 {lab=VDD}
C {devices/lab_pin.sym} 510 60 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 500 -30 500 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=mfcP l=0.15u w=45.99u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 200 440 200 {lab=VB}
C {devices/lab_pin.sym} 440 200 0 0 {name=l14 sig_type=std_logic lab=VB}
N 500 200 510 200 {lab=VDD}
N 510 200 510 260 {lab=VDD}
C {devices/lab_pin.sym} 510 260 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 500 30 500 100 {lab=FP}
N 500 100 500 170 {lab=FP}
C {devices/lab_pin.sym} 500 100 0 1 {name=l16 sig_type=std_logic lab=FP}
N 500 230 500 300 {lab=INP}
C {devices/lab_pin.sym} 500 300 0 1 {name=l17 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=moP l=0.33u w=7.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 0 680 0 {lab=INP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=INP}
N 740 0 750 0 {lab=VDD}
N 750 0 750 60 {lab=VDD}
C {devices/lab_pin.sym} 750 60 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 740 -30 740 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=mocP l=0.15u w=15.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 200 680 200 {lab=VB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l20 sig_type=std_logic lab=VB}
N 740 200 750 200 {lab=VDD}
N 750 200 750 260 {lab=VDD}
C {devices/lab_pin.sym} 750 260 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 740 30 740 100 {lab=YP}
N 740 100 740 170 {lab=YP}
C {devices/lab_pin.sym} 740 100 0 1 {name=l22 sig_type=std_logic lab=YP}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=mboP l=0.22u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 600 680 600 {lab=BG}
C {devices/lab_pin.sym} 680 600 0 0 {name=l23 sig_type=std_logic lab=BG}
N 740 600 750 600 {lab=VSS}
N 750 600 750 660 {lab=VSS}
C {devices/lab_pin.sym} 750 660 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 740 630 740 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=mbocP l=0.15u w=9.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 400 680 400 {lab=IBIAS}
C {devices/lab_pin.sym} 680 400 0 0 {name=l25 sig_type=std_logic lab=IBIAS}
N 740 400 750 400 {lab=VSS}
N 750 400 750 460 {lab=VSS}
C {devices/lab_pin.sym} 750 460 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 740 570 740 500 {lab=ZP}
N 740 500 740 430 {lab=ZP}
C {devices/lab_pin.sym} 740 500 0 1 {name=l27 sig_type=std_logic lab=ZP}
N 740 230 740 300 {lab=OUTP}
N 740 300 740 370 {lab=OUTP}
C {devices/lab_pin.sym} 740 300 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=mbt l=0.6u w=1.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 600 1040 600 {lab=IBIAS}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
N 1100 600 1110 600 {lab=VSS}
N 1110 600 1110 660 {lab=VSS}
C {devices/lab_pin.sym} 1110 660 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1100 630 1100 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=mbcd l=0.54u w=14.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 400 1040 400 {lab=IBIAS}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
N 1100 400 1110 400 {lab=VSS}
N 1110 400 1110 460 {lab=VSS}
C {devices/lab_pin.sym} 1110 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1100 570 1100 500 {lab=BT}
N 1100 500 1100 430 {lab=BT}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l33 sig_type=std_logic lab=BT}
N 1100 370 1100 300 {lab=IBIAS}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l34 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=mtr l=0.18u w=3.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 0 1280 0 {lab=VB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l35 sig_type=std_logic lab=VB}
N 1340 0 1350 0 {lab=VDD}
N 1350 0 1350 60 {lab=VDD}
C {devices/lab_pin.sym} 1350 60 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1340 -30 1340 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 200 0 0 {name=mcr l=0.23u w=3.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 200 1280 200 {lab=VB}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l37 sig_type=std_logic lab=VB}
N 1340 200 1350 200 {lab=VDD}
N 1350 200 1350 260 {lab=VDD}
C {devices/lab_pin.sym} 1350 260 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 1340 30 1340 100 {lab=TR}
N 1340 100 1340 170 {lab=TR}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l39 sig_type=std_logic lab=TR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=mbt2 l=0.6u w=1.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 600 1280 600 {lab=IBIAS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
N 1340 600 1350 600 {lab=VSS}
N 1350 600 1350 660 {lab=VSS}
C {devices/lab_pin.sym} 1350 660 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1340 630 1340 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=mbcd2 l=0.54u w=14.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 400 1280 400 {lab=IBIAS}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
N 1340 400 1350 400 {lab=VSS}
N 1350 400 1350 460 {lab=VSS}
C {devices/lab_pin.sym} 1350 460 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1340 570 1340 500 {lab=BT2}
N 1340 500 1340 430 {lab=BT2}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l44 sig_type=std_logic lab=BT2}
N 1340 230 1340 300 {lab=VB}
N 1340 300 1340 370 {lab=VB}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l45 sig_type=std_logic lab=VB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=mtr2 l=0.18u w=3.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1540 0 1520 0 {lab=VB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l46 sig_type=std_logic lab=VB}
N 1580 0 1590 0 {lab=VDD}
N 1590 0 1590 60 {lab=VDD}
C {devices/lab_pin.sym} 1590 60 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1580 -30 1580 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=mcr2 l=0.23u w=3.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1540 200 1520 200 {lab=VB}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=VB}
N 1580 200 1590 200 {lab=VDD}
N 1590 200 1590 260 {lab=VDD}
C {devices/lab_pin.sym} 1590 260 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1580 30 1580 100 {lab=TR2}
N 1580 100 1580 170 {lab=TR2}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l50 sig_type=std_logic lab=TR2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=mbr l=1.4u w=4.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 600 1520 600 {lab=BG}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l51 sig_type=std_logic lab=BG}
N 1580 600 1590 600 {lab=VSS}
N 1590 600 1590 660 {lab=VSS}
C {devices/lab_pin.sym} 1590 660 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1580 630 1580 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=mbcr l=0.54u w=14.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 400 1520 400 {lab=IBIAS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l53 sig_type=std_logic lab=IBIAS}
N 1580 400 1590 400 {lab=VSS}
N 1590 400 1590 460 {lab=VSS}
C {devices/lab_pin.sym} 1590 460 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1580 570 1580 500 {lab=BS}
N 1580 500 1580 430 {lab=BS}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l55 sig_type=std_logic lab=BS}
N 1580 230 1580 300 {lab=BG}
N 1580 300 1580 370 {lab=BG}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l56 sig_type=std_logic lab=BG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 1 {name=moN l=0.33u w=7.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 0 1960 0 {lab=INN}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l57 sig_type=std_logic lab=INN}
N 1900 0 1890 0 {lab=VDD}
N 1890 0 1890 60 {lab=VDD}
C {devices/lab_pin.sym} 1890 60 0 0 {name=l58 sig_type=std_logic lab=VDD}
N 1900 -30 1900 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 1 {name=mocN l=0.15u w=15.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 200 1960 200 {lab=VB}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l59 sig_type=std_logic lab=VB}
N 1900 200 1890 200 {lab=VDD}
N 1890 200 1890 260 {lab=VDD}
C {devices/lab_pin.sym} 1890 260 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 1900 30 1900 100 {lab=YN}
N 1900 100 1900 170 {lab=YN}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l61 sig_type=std_logic lab=YN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 1 {name=mboN l=0.22u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 600 1960 600 {lab=BG}
C {devices/lab_pin.sym} 1960 600 0 1 {name=l62 sig_type=std_logic lab=BG}
N 1900 600 1890 600 {lab=VSS}
N 1890 600 1890 660 {lab=VSS}
C {devices/lab_pin.sym} 1890 660 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1900 630 1900 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 1 {name=mbocN l=0.15u w=9.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 400 1960 400 {lab=IBIAS}
C {devices/lab_pin.sym} 1960 400 0 1 {name=l64 sig_type=std_logic lab=IBIAS}
N 1900 400 1890 400 {lab=VSS}
N 1890 400 1890 460 {lab=VSS}
C {devices/lab_pin.sym} 1890 460 0 0 {name=l65 sig_type=std_logic lab=VSS}
N 1900 570 1900 500 {lab=ZN}
N 1900 500 1900 430 {lab=ZN}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l66 sig_type=std_logic lab=ZN}
N 1900 230 1900 300 {lab=OUTN}
N 1900 300 1900 370 {lab=OUTN}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 1 {name=mfN l=0.33u w=21.39u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 0 2200 0 {lab=INP}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l68 sig_type=std_logic lab=INP}
N 2140 0 2130 0 {lab=VDD}
N 2130 0 2130 60 {lab=VDD}
C {devices/lab_pin.sym} 2130 60 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 2140 -30 2140 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 200 0 1 {name=mfcN l=0.15u w=45.99u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 200 2200 200 {lab=VB}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l70 sig_type=std_logic lab=VB}
N 2140 200 2130 200 {lab=VDD}
N 2130 200 2130 260 {lab=VDD}
C {devices/lab_pin.sym} 2130 260 0 0 {name=l71 sig_type=std_logic lab=VDD}
N 2140 30 2140 100 {lab=FN}
N 2140 100 2140 170 {lab=FN}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l72 sig_type=std_logic lab=FN}
N 2140 230 2140 300 {lab=INN}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l73 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 1 {name=mmN l=0.33u w=21.39u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 0 2440 0 {lab=INN}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l74 sig_type=std_logic lab=INN}
N 2380 0 2370 0 {lab=VDD}
N 2370 0 2370 60 {lab=VDD}
C {devices/lab_pin.sym} 2370 60 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 2380 -30 2380 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 1 {name=mcN l=0.15u w=45.99u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 200 2440 200 {lab=VB}
C {devices/lab_pin.sym} 2440 200 0 1 {name=l76 sig_type=std_logic lab=VB}
N 2380 200 2370 200 {lab=VDD}
N 2370 200 2370 260 {lab=VDD}
C {devices/lab_pin.sym} 2370 260 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 2380 30 2380 100 {lab=XN}
N 2380 100 2380 170 {lab=XN}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l78 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 1 {name=mbN l=0.22u w=9.3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 600 2440 600 {lab=BG}
C {devices/lab_pin.sym} 2440 600 0 1 {name=l79 sig_type=std_logic lab=BG}
N 2380 600 2370 600 {lab=VSS}
N 2370 600 2370 660 {lab=VSS}
C {devices/lab_pin.sym} 2370 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 2380 630 2380 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 1 {name=mbcN l=0.15u w=58.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 400 2440 400 {lab=IBIAS}
C {devices/lab_pin.sym} 2440 400 0 1 {name=l81 sig_type=std_logic lab=IBIAS}
N 2380 400 2370 400 {lab=VSS}
N 2370 400 2370 460 {lab=VSS}
C {devices/lab_pin.sym} 2370 460 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 2380 570 2380 500 {lab=SN}
N 2380 500 2380 430 {lab=SN}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l83 sig_type=std_logic lab=SN}
N 2380 230 2380 300 {lab=INN}
N 2380 300 2380 370 {lab=INN}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l84 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 0 230 2 0 {name=cintP model=cap_cmim w=15.9e-6 l=15.9e-6 m=1 spiceprefix=X}
N 0 200 0 -100 {lab=VDD}
N 0 260 0 300 {lab=INP}
N 0 300 260 300 {lab=INP}
C {sg13g2_pr/cap_cmim.sym} 2640 230 2 1 {name=cintN model=cap_cmim w=15.9e-6 l=15.9e-6 m=1 spiceprefix=X}
N 2640 200 2640 -100 {lab=VDD}
N 2640 260 2640 300 {lab=INN}
N 2640 300 2380 300 {lab=INN}
N -240 -100 0 -100 {lab=VDD}
N 0 -100 260 -100 {lab=VDD}
N 260 -100 500 -100 {lab=VDD}
N 500 -100 740 -100 {lab=VDD}
N 740 -100 1340 -100 {lab=VDD}
N 1340 -100 1580 -100 {lab=VDD}
N 1580 -100 1900 -100 {lab=VDD}
N 1900 -100 2140 -100 {lab=VDD}
N 2140 -100 2380 -100 {lab=VDD}
N 2380 -100 2640 -100 {lab=VDD}
N -240 700 260 700 {lab=VSS}
N 260 700 740 700 {lab=VSS}
N 740 700 1100 700 {lab=VSS}
N 1100 700 1340 700 {lab=VSS}
N 1340 700 1580 700 {lab=VSS}
N 1580 700 1900 700 {lab=VSS}
N 1900 700 2380 700 {lab=VSS}
T {integ} -280 -240 0 0 0.4 0.4 {}
T {signal path in PMOS from VDD (mm, mc, mf, mfc, mo, moc), bias in NMOS from VSS; cint to VDD} -280 -190 0 0 0.3 0.3 {}
