v {xschem version=3.4.7 file_version=1.2
* sim_pinnumber keeps the pins in the port order of OTA_PORTS in gelric/topology.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 120 120 120 {}
L 4 -120 -120 -120 120 {}
L 4 120 -120 120 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 -140 0 -120 0 {}
L 4 120 40 140 40 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in sim_pinnumber=3}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inn dir=in sim_pinnumber=4}
B 5 137.5 -42.5 142.5 -37.5 {name=outp dir=out sim_pinnumber=5}
B 5 137.5 -2.5 142.5 2.5 {name=outn dir=out sim_pinnumber=6}
B 5 -142.5 -2.5 -137.5 2.5 {name=cmfb dir=in sim_pinnumber=7}
B 5 137.5 37.5 142.5 42.5 {name=vbcm dir=out sim_pinnumber=8}
B 5 -142.5 37.5 -137.5 42.5 {name=ibias dir=in sim_pinnumber=9}
B 5 -142.5 77.5 -137.5 82.5 {name=pd dir=in sim_pinnumber=10}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
T {vdd} 5 -120 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {inp} -115 -86 0 0 0.2 0.2 {}
T {inn} -115 -46 0 0 0.2 0.2 {}
T {outp} 115 -46 0 1 0.2 0.2 {}
T {outn} 115 -6 0 1 0.2 0.2 {}
T {cmfb} -115 -6 0 0 0.2 0.2 {}
T {vbcm} 115 34 0 1 0.2 0.2 {}
T {ibias} -115 34 0 0 0.2 0.2 {}
T {pd} -115 74 0 0 0.2 0.2 {}
