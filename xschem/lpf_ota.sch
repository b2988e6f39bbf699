v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The device sizes w, l and ng are written by python -m gelric write from design/lpf_ota.sizes.toml. The rest is drawn.} -300 -680 0 0 0.5 0.5 {}
T {signal path} -300 -590 0 0 0.4 0.4 {}
T {bias generator} -300 280 0 0 0.4 0.4 {}
T {power-down} -300 980 0 0 0.4 0.4 {}
N -240 -480 20 -480 {lab=vdd}
N 20 -480 460 -480 {lab=vdd}
N 460 -480 900 -480 {lab=vdd}
N 20 -480 20 -430 {lab=vdd}
N 460 -480 460 -430 {lab=vdd}
N 900 -480 900 -430 {lab=vdd}
N 20 -370 20 -290 {lab=pa}
N 900 -370 900 -290 {lab=pb}
N 460 -370 460 -290 {lab=tailc}
N 20 -230 20 -210 {lab=outn}
N 20 -210 20 -130 {lab=outn}
N 20 -210 1300 -210 {lab=outn}
N 900 -230 900 -150 {lab=outp}
N 900 -150 900 -130 {lab=outp}
N 900 -150 1300 -150 {lab=outp}
N 460 -230 460 -170 {lab=tail}
N 220 -170 320 -170 {lab=tail}
N 320 -170 460 -170 {lab=tail}
N 460 -170 600 -170 {lab=tail}
N 600 -170 700 -170 {lab=tail}
N 320 -170 320 -130 {lab=tail}
N 600 -170 600 -130 {lab=tail}
N 220 -170 220 -100 {lab=tail}
N 220 -100 320 -100 {lab=tail}
N 700 -170 700 -100 {lab=tail}
N 600 -100 700 -100 {lab=tail}
N 20 -70 20 -30 {lab=fa}
N 20 -30 20 70 {lab=fa}
N 20 -30 320 -30 {lab=fa}
N 320 -70 320 -30 {lab=fa}
N 900 -70 900 -30 {lab=fb}
N 900 -30 900 70 {lab=fb}
N 600 -30 900 -30 {lab=fb}
N 600 -70 600 -30 {lab=fb}
N -240 10 360 10 {lab=inp}
N 360 -100 360 10 {lab=inp}
N -240 40 560 40 {lab=inn}
N 560 -100 560 40 {lab=inn}
N -240 100 -20 100 {lab=cmfb}
N -240 180 20 180 {lab=vss}
N 20 180 900 180 {lab=vss}
N 20 130 20 180 {lab=vss}
N 900 130 900 180 {lab=vss}
N -60 -400 -20 -400 {lab=vbp}
N -60 -260 -20 -260 {lab=vbpc}
N -60 -100 -20 -100 {lab=vbnc}
N 380 -400 420 -400 {lab=vbp}
N 380 -260 420 -260 {lab=vbpc}
N 940 -400 980 -400 {lab=vbp}
N 940 -260 980 -260 {lab=vbpc}
N 940 -100 980 -100 {lab=vbnc}
N 940 100 980 100 {lab=cmfb}
N 20 -400 120 -400 {lab=vdd}
N 20 -260 120 -260 {lab=vdd}
N 20 -100 120 -100 {lab=vss}
N 20 100 120 100 {lab=vss}
N 460 -400 560 -400 {lab=vdd}
N 460 -260 560 -260 {lab=vdd}
N 800 -400 900 -400 {lab=vdd}
N 800 -260 900 -260 {lab=vdd}
N 800 -100 900 -100 {lab=vss}
N 800 100 900 100 {lab=vss}
N 220 380 300 380 {lab=vdd}
N 300 380 580 380 {lab=vdd}
N 580 380 860 380 {lab=vdd}
N 860 380 1140 380 {lab=vdd}
N 300 380 300 430 {lab=vdd}
N 580 380 580 430 {lab=vdd}
N 860 380 860 430 {lab=vdd}
N 1140 380 1140 430 {lab=vdd}
N -80 880 20 880 {lab=vss}
N 20 880 300 880 {lab=vss}
N 300 880 580 880 {lab=vss}
N 580 880 860 880 {lab=vss}
N 860 880 1140 880 {lab=vss}
N 20 830 20 880 {lab=vss}
N 300 830 300 880 {lab=vss}
N 580 830 580 880 {lab=vss}
N 860 830 860 880 {lab=vss}
N 1140 830 1140 880 {lab=vss}
N -240 720 -40 720 {lab=ibias}
N -40 720 20 720 {lab=ibias}
N 20 720 20 770 {lab=ibias}
N -40 720 -40 800 {lab=ibias}
N -40 800 -20 800 {lab=ibias}
N 300 490 300 570 {lab=np2}
N 860 490 860 570 {lab=np4}
N 1140 490 1140 570 {lab=np5}
N 300 630 300 700 {lab=vbp}
N 300 700 300 770 {lab=vbp}
N 300 700 360 700 {lab=vbp}
N 580 490 580 540 {lab=vbpc}
N 580 540 580 700 {lab=vbpc}
N 580 700 580 770 {lab=vbpc}
N 500 540 580 540 {lab=vbpc}
N 500 460 500 540 {lab=vbpc}
N 500 460 540 460 {lab=vbpc}
N 580 700 640 700 {lab=vbpc}
N 860 630 860 700 {lab=vbnc}
N 860 700 860 740 {lab=vbnc}
N 860 740 860 770 {lab=vbnc}
N 780 740 860 740 {lab=vbnc}
N 780 740 780 800 {lab=vbnc}
N 780 800 820 800 {lab=vbnc}
N 1140 630 1140 700 {lab=vbcm}
N 1140 700 1140 740 {lab=vbcm}
N 1140 740 1140 770 {lab=vbcm}
N 1060 740 1140 740 {lab=vbcm}
N 1060 740 1060 800 {lab=vbcm}
N 1060 800 1100 800 {lab=vbcm}
N 860 700 920 700 {lab=vbnc}
N 1140 700 1300 700 {lab=vbcm}
N 220 460 260 460 {lab=vbp}
N 220 600 260 600 {lab=vbpc}
N 780 460 820 460 {lab=vbp}
N 780 600 820 600 {lab=vbpc}
N 1060 460 1100 460 {lab=vbp}
N 1060 600 1100 600 {lab=vbpc}
N 220 800 260 800 {lab=ibias}
N 500 800 540 800 {lab=ibias}
N 300 460 400 460 {lab=vdd}
N 300 600 400 600 {lab=vdd}
N 580 460 680 460 {lab=vdd}
N 860 460 960 460 {lab=vdd}
N 860 600 960 600 {lab=vdd}
N 1140 460 1240 460 {lab=vdd}
N 1140 600 1240 600 {lab=vdd}
N 20 800 120 800 {lab=vss}
N 300 800 400 800 {lab=vss}
N 580 800 680 800 {lab=vss}
N 860 800 960 800 {lab=vss}
N 1140 800 1240 800 {lab=vss}
N -80 1080 20 1080 {lab=vdd}
N 20 1080 300 1080 {lab=vdd}
N 300 1080 580 1080 {lab=vdd}
N 20 1080 20 1130 {lab=vdd}
N 300 1080 300 1130 {lab=vdd}
N 580 1080 580 1130 {lab=vdd}
N -80 1480 20 1480 {lab=vss}
N 20 1480 300 1480 {lab=vss}
N 300 1480 580 1480 {lab=vss}
N 580 1480 860 1480 {lab=vss}
N 860 1480 1140 1480 {lab=vss}
N 20 1430 20 1480 {lab=vss}
N 300 1430 300 1480 {lab=vss}
N 580 1430 580 1480 {lab=vss}
N 860 1430 860 1480 {lab=vss}
N 1140 1430 1140 1480 {lab=vss}
N -240 1280 -60 1280 {lab=pd}
N -60 1160 -60 1280 {lab=pd}
N -60 1160 -20 1160 {lab=pd}
N -60 1280 -60 1400 {lab=pd}
N -60 1400 -20 1400 {lab=pd}
N 20 1190 20 1280 {lab=pdb}
N 20 1280 20 1370 {lab=pdb}
N 20 1280 220 1280 {lab=pdb}
N 220 1160 220 1280 {lab=pdb}
N 220 1160 260 1160 {lab=pdb}
N 500 1160 540 1160 {lab=pdb}
N 300 1190 300 1240 {lab=vbp}
N 580 1190 580 1240 {lab=vbpc}
N 300 1320 300 1370 {lab=ibias}
N 220 1400 260 1400 {lab=pd}
N 580 1320 580 1370 {lab=vbcm}
N 500 1400 540 1400 {lab=pd}
N 860 1320 860 1370 {lab=vbnc}
N 780 1400 820 1400 {lab=pd}
N 1140 1320 1140 1370 {lab=cmfb}
N 1060 1400 1100 1400 {lab=pd}
N 20 1160 120 1160 {lab=vdd}
N 300 1160 400 1160 {lab=vdd}
N 580 1160 680 1160 {lab=vdd}
N 20 1400 120 1400 {lab=vss}
N 300 1400 400 1400 {lab=vss}
N 580 1400 680 1400 {lab=vss}
N 860 1400 960 1400 {lab=vss}
N 1140 1400 1240 1400 {lab=vss}
C {iopin.sym} -240 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 180 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 10 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 40 0 0 {name=p4 lab=inn}
C {opin.sym} 1300 -150 0 0 {name=p5 lab=outp}
C {opin.sym} 1300 -210 0 0 {name=p6 lab=outn}
C {ipin.sym} -240 100 0 0 {name=p7 lab=cmfb}
C {opin.sym} 1300 700 0 0 {name=p8 lab=vbcm}
C {ipin.sym} -240 720 0 0 {name=p9 lab=ibias}
C {ipin.sym} -240 1280 0 0 {name=p10 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -100 0 1 {name=M1a
w=104.16u
l=1u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -100 0 0 {name=M1b
w=104.16u
l=1u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -400 0 0 {name=M0
w=78.08u
l=2u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -260 0 0 {name=M0c
w=63.35u
l=1u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M3a
w=23.48u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 100 0 1 {name=M3b
w=23.48u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M5a
w=14.44u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -100 0 1 {name=M5b
w=14.44u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M7a
w=39.04u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -400 0 1 {name=M7b
w=39.04u
l=2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=M9a
w=51.42u
l=1u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -260 0 1 {name=M9b
w=51.42u
l=1u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB1
w=1.64u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 800 0 0 {name=MB2
w=1.64u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 800 0 0 {name=MB3
w=1.64u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 460 0 0 {name=MP2
w=5.56u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 600 0 0 {name=MP2c
w=7.32u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 460 0 0 {name=MP3
w=1.87u
l=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 460 0 0 {name=MP4
w=5.56u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MP4c
w=7.32u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MN4
w=0.89u
l=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 460 0 0 {name=MP5
w=5.56u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 600 0 0 {name=MP5c
w=7.32u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 800 0 0 {name=MN5
w=3.2u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1160 0 0 {name=MI1
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MI2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1400 0 0 {name=MS1
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1400 0 0 {name=MS2
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MS3
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1400 0 0 {name=MS4
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1160 0 0 {name=MS5
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1160 0 0 {name=MS6
w=1u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -400 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -60 -260 0 0 {name=l2 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -60 -100 0 0 {name=l3 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 380 -400 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -260 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 -400 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -260 0 1 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 -100 0 1 {name=l8 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 980 100 0 1 {name=l9 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 120 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -260 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -260 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -260 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 380 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 880 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 700 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 700 0 1 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 700 0 1 {name=l24 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 460 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 600 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 780 460 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 600 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 460 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 600 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 800 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 800 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 460 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 600 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 460 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 600 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 460 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 800 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 800 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 800 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1080 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1480 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1160 0 0 {name=l47 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 300 1240 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 1240 0 1 {name=l49 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 300 1320 0 1 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 1400 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 1320 0 1 {name=l52 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 500 1400 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 1320 0 1 {name=l54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 780 1400 0 0 {name=l55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1140 1320 0 1 {name=l56 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1060 1400 0 0 {name=l57 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 1160 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1160 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1160 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1400 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1400 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -330 0 0 {name=l66 sig_type=std_logic lab=pa}
C {lab_wire.sym} 900 -330 0 1 {name=l67 sig_type=std_logic lab=pb}
C {lab_wire.sym} 460 -330 0 0 {name=l68 sig_type=std_logic lab=tailc}
C {lab_wire.sym} 400 -170 0 0 {name=l69 sig_type=std_logic lab=tail}
C {lab_wire.sym} 180 -30 0 0 {name=l70 sig_type=std_logic lab=fa}
C {lab_wire.sym} 740 -30 0 1 {name=l71 sig_type=std_logic lab=fb}
C {lab_wire.sym} 300 530 0 0 {name=l72 sig_type=std_logic lab=np2}
C {lab_wire.sym} 860 530 0 0 {name=l73 sig_type=std_logic lab=np4}
C {lab_wire.sym} 1140 530 0 0 {name=l74 sig_type=std_logic lab=np5}
C {lab_wire.sym} 120 1280 0 0 {name=l75 sig_type=std_logic lab=pdb}
