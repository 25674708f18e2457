v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 180 -100 180 {}
L 4 0 -120 0 -100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BL0 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BLB0 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=BL1 dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=BLB1 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=DL dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=DLB dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=PCH_B dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=SEL0_B dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=SEL1_B dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {BL0} -95 -67 0 0 0.2 0.2 {}
T {BLB0} -95 -27 0 0 0.2 0.2 {}
T {BL1} -95 13 0 0 0.2 0.2 {}
T {BLB1} -95 53 0 0 0.2 0.2 {}
T {DL} 95 -27 0 1 0.2 0.2 {}
T {DLB} 95 13 0 1 0.2 0.2 {}
T {PCH_B} -95 93 0 0 0.2 0.2 {}
T {SEL0_B} -95 133 0 0 0.2 0.2 {}
T {SEL1_B} -95 173 0 0 0.2 0.2 {}
T {VDD} 5 -97 0 0 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
