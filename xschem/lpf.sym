v {xschem version=3.4.7 file_version=1.2
* sim_pinnumber keeps the pins in the port order of LPF_PORTS in gelric/topology.py; drawn by xschem/draw_lpf.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -260 -200 260 -200 {}
L 4 -260 200 260 200 {}
L 4 -260 -200 -260 200 {}
L 4 260 -200 260 200 {}
L 4 0 -220 0 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} 5 -195 0 0 0.2 0.2 {}
L 4 220 220 220 200 {}
B 5 217.5 217.5 222.5 222.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} 225 180 0 0 0.2 0.2 {}
L 4 -280 -160 -260 -160 {}
B 5 -282.5 -162.5 -277.5 -157.5 {name=vinp dir=in sim_pinnumber=3}
T {vinp} -255 -166 0 0 0.2 0.2 {}
L 4 -280 -120 -260 -120 {}
B 5 -282.5 -122.5 -277.5 -117.5 {name=vinn dir=in sim_pinnumber=4}
T {vinn} -255 -126 0 0 0.2 0.2 {}
L 4 -280 -80 -260 -80 {}
B 5 -282.5 -82.5 -277.5 -77.5 {name=vrefp dir=in sim_pinnumber=5}
T {vrefp} -255 -86 0 0 0.2 0.2 {}
L 4 -280 -40 -260 -40 {}
B 5 -282.5 -42.5 -277.5 -37.5 {name=vrefn dir=in sim_pinnumber=6}
T {vrefn} -255 -46 0 0 0.2 0.2 {}
L 4 -280 0 -260 0 {}
B 5 -282.5 -2.5 -277.5 2.5 {name=fb dir=in sim_pinnumber=7}
T {fb} -255 -6 0 0 0.2 0.2 {}
L 4 280 -40 260 -40 {}
B 5 277.5 -42.5 282.5 -37.5 {name=voutp dir=out sim_pinnumber=8}
T {voutp} 255 -46 0 1 0.2 0.2 {}
L 4 280 40 260 40 {}
B 5 277.5 37.5 282.5 42.5 {name=voutn dir=out sim_pinnumber=9}
T {voutn} 255 34 0 1 0.2 0.2 {}
L 4 -280 40 -260 40 {}
B 5 -282.5 37.5 -277.5 42.5 {name=vcm dir=in sim_pinnumber=10}
T {vcm} -255 34 0 0 0.2 0.2 {}
L 4 -280 80 -260 80 {}
B 5 -282.5 77.5 -277.5 82.5 {name=vcmi dir=in sim_pinnumber=11}
T {vcmi} -255 74 0 0 0.2 0.2 {}
L 4 -280 120 -260 120 {}
B 5 -282.5 117.5 -277.5 122.5 {name=ibias dir=in sim_pinnumber=12}
T {ibias} -255 114 0 0 0.2 0.2 {}
L 4 -280 160 -260 160 {}
B 5 -282.5 157.5 -277.5 162.5 {name=pd dir=in sim_pinnumber=13}
T {pd} -255 154 0 0 0.2 0.2 {}
L 4 -220 220 -220 200 {}
B 5 -222.5 217.5 -217.5 222.5 {name=trim3 dir=in sim_pinnumber=14}
T {trim3} -216 195 3 0 0.15 0.15 {}
L 4 -180 220 -180 200 {}
B 5 -182.5 217.5 -177.5 222.5 {name=trim2 dir=in sim_pinnumber=15}
T {trim2} -176 195 3 0 0.15 0.15 {}
L 4 -140 220 -140 200 {}
B 5 -142.5 217.5 -137.5 222.5 {name=trim1 dir=in sim_pinnumber=16}
T {trim1} -136 195 3 0 0.15 0.15 {}
L 4 -100 220 -100 200 {}
B 5 -102.5 217.5 -97.5 222.5 {name=trim0 dir=in sim_pinnumber=17}
T {trim0} -96 195 3 0 0.15 0.15 {}
L 4 -60 220 -60 200 {}
B 5 -62.5 217.5 -57.5 222.5 {name=p1 dir=in sim_pinnumber=18}
T {p1} -56 195 3 0 0.15 0.15 {}
L 4 -20 220 -20 200 {}
B 5 -22.5 217.5 -17.5 222.5 {name=p1b dir=in sim_pinnumber=19}
T {p1b} -16 195 3 0 0.15 0.15 {}
L 4 20 220 20 200 {}
B 5 17.5 217.5 22.5 222.5 {name=p1d dir=in sim_pinnumber=20}
T {p1d} 24 195 3 0 0.15 0.15 {}
L 4 60 220 60 200 {}
B 5 57.5 217.5 62.5 222.5 {name=p1db dir=in sim_pinnumber=21}
T {p1db} 64 195 3 0 0.15 0.15 {}
L 4 100 220 100 200 {}
B 5 97.5 217.5 102.5 222.5 {name=p2 dir=in sim_pinnumber=22}
T {p2} 104 195 3 0 0.15 0.15 {}
L 4 140 220 140 200 {}
B 5 137.5 217.5 142.5 222.5 {name=p2b dir=in sim_pinnumber=23}
T {p2b} 144 195 3 0 0.15 0.15 {}
L 4 180 220 180 200 {}
B 5 177.5 217.5 182.5 222.5 {name=p2d dir=in sim_pinnumber=24}
T {p2d} 184 195 3 0 0.15 0.15 {}
L 4 220 220 220 200 {}
B 5 217.5 217.5 222.5 222.5 {name=p2db dir=in sim_pinnumber=25}
T {p2db} 224 195 3 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 265 -220 0 0 0.2 0.2 {}
