v {xschem version=3.4.7 file_version=1.2
* integ: written by python3 -m batlad.xschem from design/lpf3.json; do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=cintP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 0 -30 0 -50 {lab=INP}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=INP}
N 0 30 0 50 {lab=VSS}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=mmP l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -30 260 -50 {lab=XP}
C {devices/lab_pin.sym} 260 -50 0 0 {name=l3 sig_type=std_logic lab=XP}
N 220 0 200 0 {lab=INP}
C {devices/lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=INP}
N 260 30 260 50 {lab=VSS}
C {devices/lab_pin.sym} 260 50 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 260 0 270 0 {lab=VSS}
N 270 0 270 60 {lab=VSS}
C {devices/lab_pin.sym} 270 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=mcP l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -190 260 -210 {lab=INP}
C {devices/lab_pin.sym} 260 -210 0 0 {name=l7 sig_type=std_logic lab=INP}
N 220 -160 200 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
N 260 -130 260 -110 {lab=XP}
C {devices/lab_pin.sym} 260 -110 0 0 {name=l9 sig_type=std_logic lab=XP}
N 260 -160 270 -160 {lab=VSS}
N 270 -160 270 -100 {lab=VSS}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -320 0 0 {name=mpaP l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -290 260 -270 {lab=INP}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l11 sig_type=std_logic lab=INP}
N 220 -320 200 -320 {lab=PG}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l12 sig_type=std_logic lab=PG}
N 260 -350 260 -370 {lab=VDD}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 260 -320 270 -320 {lab=VDD}
N 270 -320 270 -260 {lab=VDD}
C {devices/lab_pin.sym} 270 -260 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=mfP l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -30 500 -50 {lab=FP}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l15 sig_type=std_logic lab=FP}
N 460 0 440 0 {lab=INN}
C {devices/lab_pin.sym} 440 0 0 0 {name=l16 sig_type=std_logic lab=INN}
N 500 30 500 50 {lab=VSS}
C {devices/lab_pin.sym} 500 50 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 500 0 510 0 {lab=VSS}
N 510 0 510 60 {lab=VSS}
C {devices/lab_pin.sym} 510 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=mfcP l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -190 500 -210 {lab=INP}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l19 sig_type=std_logic lab=INP}
N 460 -160 440 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
N 500 -130 500 -110 {lab=FP}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l21 sig_type=std_logic lab=FP}
N 500 -160 510 -160 {lab=VSS}
N 510 -160 510 -100 {lab=VSS}
C {devices/lab_pin.sym} 510 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=moP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -30 740 -50 {lab=YP}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l23 sig_type=std_logic lab=YP}
N 700 0 680 0 {lab=INP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=INP}
N 740 30 740 50 {lab=VSS}
C {devices/lab_pin.sym} 740 50 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 740 0 750 0 {lab=VSS}
N 750 0 750 60 {lab=VSS}
C {devices/lab_pin.sym} 750 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=mocP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -190 740 -210 {lab=OUTP}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l27 sig_type=std_logic lab=OUTP}
N 700 -160 680 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
N 740 -130 740 -110 {lab=YP}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l29 sig_type=std_logic lab=YP}
N 740 -160 750 -160 {lab=VSS}
N 750 -160 750 -100 {lab=VSS}
C {devices/lab_pin.sym} 750 -100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -320 0 0 {name=mpoP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -290 740 -270 {lab=OUTP}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l31 sig_type=std_logic lab=OUTP}
N 700 -320 680 -320 {lab=PG}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l32 sig_type=std_logic lab=PG}
N 740 -350 740 -370 {lab=VDD}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 740 -320 750 -320 {lab=VDD}
N 750 -320 750 -260 {lab=VDD}
C {devices/lab_pin.sym} 750 -260 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=mtr l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -30 980 -50 {lab=TR}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l35 sig_type=std_logic lab=TR}
N 940 0 920 0 {lab=IBIAS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
N 980 30 980 50 {lab=VSS}
C {devices/lab_pin.sym} 980 50 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 980 0 990 0 {lab=VSS}
N 990 0 990 60 {lab=VSS}
C {devices/lab_pin.sym} 990 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -160 0 0 {name=mcr l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -190 980 -210 {lab=IBIAS}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
N 940 -160 920 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
N 980 -130 980 -110 {lab=TR}
C {devices/lab_pin.sym} 980 -110 0 0 {name=l41 sig_type=std_logic lab=TR}
N 980 -160 990 -160 {lab=VSS}
N 990 -160 990 -100 {lab=VSS}
C {devices/lab_pin.sym} 990 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=mtr2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -30 1220 -50 {lab=TR2}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l43 sig_type=std_logic lab=TR2}
N 1180 0 1160 0 {lab=IBIAS}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
N 1220 30 1220 50 {lab=VSS}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 1220 0 1230 0 {lab=VSS}
N 1230 0 1230 60 {lab=VSS}
C {devices/lab_pin.sym} 1230 60 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=mcr2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -190 1220 -210 {lab=PG}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l47 sig_type=std_logic lab=PG}
N 1180 -160 1160 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
N 1220 -130 1220 -110 {lab=TR2}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l49 sig_type=std_logic lab=TR2}
N 1220 -160 1230 -160 {lab=VSS}
N 1230 -160 1230 -100 {lab=VSS}
C {devices/lab_pin.sym} 1230 -100 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=mpb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -290 1220 -270 {lab=PG}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l51 sig_type=std_logic lab=PG}
N 1180 -320 1160 -320 {lab=PG}
C {devices/lab_pin.sym} 1160 -320 0 0 {name=l52 sig_type=std_logic lab=PG}
N 1220 -350 1220 -370 {lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 1220 -320 1230 -320 {lab=VDD}
N 1230 -320 1230 -260 {lab=VDD}
C {devices/lab_pin.sym} 1230 -260 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 1 {name=moN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -30 1420 -50 {lab=YN}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l55 sig_type=std_logic lab=YN}
N 1460 0 1480 0 {lab=INN}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l56 sig_type=std_logic lab=INN}
N 1420 30 1420 50 {lab=VSS}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1420 0 1410 0 {lab=VSS}
N 1410 0 1410 60 {lab=VSS}
C {devices/lab_pin.sym} 1410 60 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -160 0 1 {name=mocN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -190 1420 -210 {lab=OUTN}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l59 sig_type=std_logic lab=OUTN}
N 1460 -160 1480 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 1480 -160 0 1 {name=l60 sig_type=std_logic lab=IBIAS}
N 1420 -130 1420 -110 {lab=YN}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l61 sig_type=std_logic lab=YN}
N 1420 -160 1410 -160 {lab=VSS}
N 1410 -160 1410 -100 {lab=VSS}
C {devices/lab_pin.sym} 1410 -100 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -320 0 1 {name=mpoN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -290 1420 -270 {lab=OUTN}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l63 sig_type=std_logic lab=OUTN}
N 1460 -320 1480 -320 {lab=PG}
C {devices/lab_pin.sym} 1480 -320 0 1 {name=l64 sig_type=std_logic lab=PG}
N 1420 -350 1420 -370 {lab=VDD}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 1420 -320 1410 -320 {lab=VDD}
N 1410 -320 1410 -260 {lab=VDD}
C {devices/lab_pin.sym} 1410 -260 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 1 {name=mfN l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -30 1660 -50 {lab=FN}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l67 sig_type=std_logic lab=FN}
N 1700 0 1720 0 {lab=INP}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l68 sig_type=std_logic lab=INP}
N 1660 30 1660 50 {lab=VSS}
C {devices/lab_pin.sym} 1660 50 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1660 0 1650 0 {lab=VSS}
N 1650 0 1650 60 {lab=VSS}
C {devices/lab_pin.sym} 1650 60 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -160 0 1 {name=mfcN l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -190 1660 -210 {lab=INN}
C {devices/lab_pin.sym} 1660 -210 0 1 {name=l71 sig_type=std_logic lab=INN}
N 1700 -160 1720 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l72 sig_type=std_logic lab=IBIAS}
N 1660 -130 1660 -110 {lab=FN}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=l73 sig_type=std_logic lab=FN}
N 1660 -160 1650 -160 {lab=VSS}
N 1650 -160 1650 -100 {lab=VSS}
C {devices/lab_pin.sym} 1650 -100 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 1 {name=mmN l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 -30 1900 -50 {lab=XN}
C {devices/lab_pin.sym} 1900 -50 0 1 {name=l75 sig_type=std_logic lab=XN}
N 1940 0 1960 0 {lab=INN}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l76 sig_type=std_logic lab=INN}
N 1900 30 1900 50 {lab=VSS}
C {devices/lab_pin.sym} 1900 50 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1900 0 1890 0 {lab=VSS}
N 1890 0 1890 60 {lab=VSS}
C {devices/lab_pin.sym} 1890 60 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -160 0 1 {name=mcN l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 -190 1900 -210 {lab=INN}
C {devices/lab_pin.sym} 1900 -210 0 1 {name=l79 sig_type=std_logic lab=INN}
N 1940 -160 1960 -160 {lab=IBIAS}
C {devices/lab_pin.sym} 1960 -160 0 1 {name=l80 sig_type=std_logic lab=IBIAS}
N 1900 -130 1900 -110 {lab=XN}
C {devices/lab_pin.sym} 1900 -110 0 1 {name=l81 sig_type=std_logic lab=XN}
N 1900 -160 1890 -160 {lab=VSS}
N 1890 -160 1890 -100 {lab=VSS}
C {devices/lab_pin.sym} 1890 -100 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -320 0 1 {name=mpaN l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 -290 1900 -270 {lab=INN}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l83 sig_type=std_logic lab=INN}
N 1940 -320 1960 -320 {lab=PG}
C {devices/lab_pin.sym} 1960 -320 0 1 {name=l84 sig_type=std_logic lab=PG}
N 1900 -350 1900 -370 {lab=VDD}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 1900 -320 1890 -320 {lab=VDD}
N 1890 -320 1890 -260 {lab=VDD}
C {devices/lab_pin.sym} 1890 -260 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 1 {name=cintN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 2160 -30 2160 -50 {lab=INN}
C {devices/lab_pin.sym} 2160 -50 0 1 {name=l87 sig_type=std_logic lab=INN}
N 2160 30 2160 50 {lab=VSS}
C {devices/lab_pin.sym} 2160 50 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -240 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -240 -200 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -240 -160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -240 -120 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -240 -80 0 0 {name=p7 lab=IBIAS}
T {integ} -280 -440 0 0 0.4 0.4 {}
