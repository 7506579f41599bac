v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BL1 dir=inout}
T {BL1} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BL1B dir=inout}
T {BL1B} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BL2 dir=inout}
T {BL2} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL2B dir=inout}
T {BL2B} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL dir=in}
T {WL} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SL dir=in}
T {SL} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SLB dir=in}
T {SLB} -75 14 0 0 0.2 0.2 {}
L 4 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ML dir=inout}
T {ML} 75 -106 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=inout}
T {VDD} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VGND dir=inout}
T {VGND} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
T {VSS} 75 94 0 1 0.2 0.2 {}
T {@symname} 0 -145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.3 0.3 {hcenter=true}
