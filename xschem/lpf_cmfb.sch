v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The device and capacitor sizes (w, l, ng and m) are written by python -m gelric write from design/lpf_cmfb.sizes.toml. The rest is drawn.} -960 -680 0 0 0.4 0.4 {}
T {Cr is charged between vcm and vbcm in p1 and placed across Cs in p2d. The gate to vbcm opens on p1d, after the gate to vcm. The gates to the output and to cmfb work on p2d, so that they open after the filter's virtual-ground switches.} -960 -640 0 0 0.3 0.3 {}
N -860 -300 -740 -300 {lab=outp}
N -740 -300 -540 -300 {lab=outp}
N -540 -300 -450 -300 {lab=outp}
N -740 -300 -740 -180 {lab=outp}
N -540 -300 -540 -180 {lab=outp}
N -740 -120 -740 0 {lab=rop}
N -740 0 -740 120 {lab=rop}
N -540 -120 -540 0 {lab=rop}
N -540 0 -540 120 {lab=rop}
N -740 0 -540 0 {lab=rop}
N -540 0 -490 0 {lab=rop}
N -490 0 -450 0 {lab=rop}
N -740 180 -740 300 {lab=vcm}
N -540 180 -540 300 {lab=vcm}
N -860 300 -740 300 {lab=vcm}
N -740 300 -540 300 {lab=vcm}
N -390 -300 -140 -300 {lab=cmfb}
N -140 -300 -140 -180 {lab=cmfb}
N -140 -300 0 -300 {lab=cmfb}
N -390 0 -280 0 {lab=rgp}
N -280 0 -280 120 {lab=rgp}
N -280 0 -220 0 {lab=rgp}
N -220 0 -140 0 {lab=rgp}
N -140 -120 -140 0 {lab=rgp}
N -140 0 -140 120 {lab=rgp}
N -280 180 -280 260 {lab=vbcm}
N -140 180 -140 260 {lab=vbcm}
N -280 260 -140 260 {lab=vbcm}
N -140 260 0 260 {lab=vbcm}
N -740 -150 -700 -150 {lab=vdd}
N -540 -150 -580 -150 {lab=vss}
N -740 150 -700 150 {lab=vdd}
N -540 150 -580 150 {lab=vss}
N -140 -150 -180 -150 {lab=vss}
N -280 150 -240 150 {lab=vdd}
N -140 150 -180 150 {lab=vss}
N -820 -150 -780 -150 {lab=p2db}
N -500 -150 -460 -150 {lab=p2d}
N -820 150 -780 150 {lab=p1b}
N -500 150 -460 150 {lab=p1}
N -100 -150 -60 -150 {lab=p2d}
N -360 150 -320 150 {lab=p1db}
N -100 150 -60 150 {lab=p1d}
N 860 -300 740 -300 {lab=outn}
N 740 -300 540 -300 {lab=outn}
N 540 -300 450 -300 {lab=outn}
N 740 -300 740 -180 {lab=outn}
N 540 -300 540 -180 {lab=outn}
N 740 -120 740 0 {lab=ron}
N 740 0 740 120 {lab=ron}
N 540 -120 540 0 {lab=ron}
N 540 0 540 120 {lab=ron}
N 740 0 540 0 {lab=ron}
N 540 0 490 0 {lab=ron}
N 490 0 450 0 {lab=ron}
N 740 180 740 300 {lab=vcm}
N 540 180 540 300 {lab=vcm}
N 860 300 740 300 {lab=vcm}
N 740 300 540 300 {lab=vcm}
N 390 -300 140 -300 {lab=cmfb}
N 140 -300 140 -180 {lab=cmfb}
N 140 -300 0 -300 {lab=cmfb}
N 390 0 280 0 {lab=rgn}
N 280 0 280 120 {lab=rgn}
N 280 0 220 0 {lab=rgn}
N 220 0 140 0 {lab=rgn}
N 140 -120 140 0 {lab=rgn}
N 140 0 140 120 {lab=rgn}
N 280 180 280 260 {lab=vbcm}
N 140 180 140 260 {lab=vbcm}
N 280 260 140 260 {lab=vbcm}
N 140 260 0 260 {lab=vbcm}
N 740 -150 700 -150 {lab=vdd}
N 540 -150 580 -150 {lab=vss}
N 740 150 700 150 {lab=vdd}
N 540 150 580 150 {lab=vss}
N 140 -150 180 -150 {lab=vss}
N 280 150 240 150 {lab=vdd}
N 140 150 180 150 {lab=vss}
N 820 -150 780 -150 {lab=p2db}
N 500 -150 460 -150 {lab=p2d}
N 820 150 780 150 {lab=p1b}
N 500 150 460 150 {lab=p1}
N 100 -150 60 -150 {lab=p2d}
N 360 150 320 150 {lab=p1db}
N 100 150 60 150 {lab=p1d}
N 0 -300 0 -400 {lab=cmfb}
N 0 260 0 400 {lab=vbcm}
N -960 440 -900 440 {lab=p1}
N -960 480 -900 480 {lab=p1b}
N -960 520 -900 520 {lab=p1d}
N -960 560 -900 560 {lab=p1db}
N -960 600 -900 600 {lab=p2d}
N -960 640 -900 640 {lab=p2db}
N -960 -520 -900 -520 {lab=vdd}
N -960 -480 -900 -480 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -150 0 0 {name=MOPp
w=0.6u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -150 0 1 {name=MONp
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 150 0 0 {name=MVPp
w=0.6u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 150 0 1 {name=MVNp
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -150 0 1 {name=MFp
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 150 0 0 {name=MBPp
w=0.6u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 150 0 1 {name=MBNp
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -420 -300 1 0 {name=CSp
model=cap_cmim
w=4u
l=4u
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -420 0 1 0 {name=CRp
model=cap_cmim
w=4u
l=4u
m=4
spiceprefix=X
}
C {lab_wire.sym} -490 0 0 0 {name=lpr sig_type=std_logic lab=rop}
C {lab_wire.sym} -220 0 0 0 {name=lpg sig_type=std_logic lab=rgp}
C {lab_pin.sym} -700 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 150 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -150 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 150 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -150 0 0 {name=l8 sig_type=std_logic lab=p2db}
C {lab_pin.sym} -460 -150 0 1 {name=l9 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -820 150 0 0 {name=l10 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -460 150 0 1 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} -60 -150 0 1 {name=l12 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -360 150 0 0 {name=l13 sig_type=std_logic lab=p1db}
C {lab_pin.sym} -60 150 0 1 {name=l14 sig_type=std_logic lab=p1d}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -150 0 1 {name=MOPn
w=0.6u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -150 0 0 {name=MONn
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 150 0 1 {name=MVPn
w=0.6u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 150 0 0 {name=MVNn
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -150 0 0 {name=MFn
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 150 0 1 {name=MBPn
w=0.6u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 150 0 0 {name=MBNn
w=0.3u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 420 -300 3 0 {name=CSn
model=cap_cmim
w=4u
l=4u
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 420 0 3 0 {name=CRn
model=cap_cmim
w=4u
l=4u
m=4
spiceprefix=X
}
C {lab_wire.sym} 490 0 0 0 {name=lnr sig_type=std_logic lab=ron}
C {lab_wire.sym} 220 0 0 0 {name=lng sig_type=std_logic lab=rgn}
C {lab_pin.sym} 700 -150 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 150 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 150 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 150 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 150 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l22 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 460 -150 0 0 {name=l23 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 820 150 0 1 {name=l24 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 150 0 0 {name=l25 sig_type=std_logic lab=p1}
C {lab_pin.sym} 60 -150 0 0 {name=l26 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 360 150 0 1 {name=l27 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 60 150 0 0 {name=l28 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 860 300 0 1 {name=l99 sig_type=std_logic lab=vcm}
C {ipin.sym} -860 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} 860 -300 0 1 {name=p2 lab=outn}
C {ipin.sym} -860 300 0 0 {name=p3 lab=vcm}
C {opin.sym} 0 -400 0 0 {name=p4 lab=cmfb}
C {ipin.sym} 0 400 0 0 {name=p5 lab=vbcm}
C {iopin.sym} -960 -520 0 1 {name=p6 lab=vdd}
C {iopin.sym} -960 -480 0 1 {name=p7 lab=vss}
C {ipin.sym} -960 440 0 0 {name=p8 lab=p1}
C {ipin.sym} -960 480 0 0 {name=p9 lab=p1b}
C {ipin.sym} -960 520 0 0 {name=p10 lab=p1d}
C {ipin.sym} -960 560 0 0 {name=p11 lab=p1db}
C {ipin.sym} -960 600 0 0 {name=p12 lab=p2d}
C {ipin.sym} -960 640 0 0 {name=p13 lab=p2db}
