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
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=WE0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=WE1 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=BL0 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=BLB0 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=BL1 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=BLB1 dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {D} -95 -47 0 0 0.2 0.2 {}
T {WE0} -95 -7 0 0 0.2 0.2 {}
T {WE1} -95 33 0 0 0.2 0.2 {}
T {BL0} 95 -67 0 1 0.2 0.2 {}
T {BLB0} 95 -27 0 1 0.2 0.2 {}
T {BL1} 95 13 0 1 0.2 0.2 {}
T {BLB1} 95 53 0 1 0.2 0.2 {}
T {VDD} 5 -97 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
