v {xschem version=3.4.7 file_version=1.2
* sim_pinnumber keeps the pins in the port order of CMFB_PORTS in gelric/topology.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 240 120 240 {}
L 4 -120 -160 -120 240 {}
L 4 120 -160 120 240 {}
L 4 0 -180 0 -160 {}
L 4 0 240 0 260 {}
L 4 -140 -120 -120 -120 {}
L 4 120 -120 140 -120 {}
L 4 120 -40 140 -40 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 -140 160 -120 160 {}
L 4 -140 200 -120 200 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -122.5 -137.5 -117.5 {name=outp dir=in sim_pinnumber=3}
B 5 137.5 -122.5 142.5 -117.5 {name=outn dir=in sim_pinnumber=4}
B 5 137.5 -42.5 142.5 -37.5 {name=cmfb dir=out sim_pinnumber=5}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vcm dir=in sim_pinnumber=6}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vbcm dir=in sim_pinnumber=7}
B 5 -142.5 -2.5 -137.5 2.5 {name=p1 dir=in sim_pinnumber=8}
B 5 -142.5 37.5 -137.5 42.5 {name=p1b dir=in sim_pinnumber=9}
B 5 -142.5 77.5 -137.5 82.5 {name=p1d dir=in sim_pinnumber=10}
B 5 -142.5 117.5 -137.5 122.5 {name=p1db dir=in sim_pinnumber=11}
B 5 -142.5 157.5 -137.5 162.5 {name=p2d dir=in sim_pinnumber=12}
B 5 -142.5 197.5 -137.5 202.5 {name=p2db dir=in sim_pinnumber=13}
T {@symname} -40 20 0 0 0.3 0.3 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
T {vdd} 5 -160 0 0 0.2 0.2 {}
T {vss} 5 220 0 0 0.2 0.2 {}
T {outp} -115 -126 0 0 0.2 0.2 {}
T {outn} 115 -126 0 1 0.2 0.2 {}
T {cmfb} 115 -46 0 1 0.2 0.2 {}
T {vcm} -115 -86 0 0 0.2 0.2 {}
T {vbcm} -115 -46 0 0 0.2 0.2 {}
T {p1} -115 -6 0 0 0.2 0.2 {}
T {p1b} -115 34 0 0 0.2 0.2 {}
T {p1d} -115 74 0 0 0.2 0.2 {}
T {p1db} -115 114 0 0 0.2 0.2 {}
T {p2d} -115 154 0 0 0.2 0.2 {}
T {p2db} -115 194 0 0 0.2 0.2 {}
