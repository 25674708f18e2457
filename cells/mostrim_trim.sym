v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 380 {}
L 4 100 380 -100 380 {}
L 4 -100 380 -100 -140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 180 -100 180 {}
L 4 -120 220 -100 220 {}
L 4 -120 260 -100 260 {}
L 4 -120 300 -100 300 {}
L 4 -120 340 -100 340 {}
L 4 -120 -140 -100 -140 {}
L 4 0 380 0 400 {}
L 4 0 -160 0 -140 {}
B 5 117.5 -102.5 122.5 -97.5 {name=S dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=SB dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TL4 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TL3 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TL2 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TL1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TL0 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=TR4 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=TR3 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=TR2 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=TR1 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=TR0 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=HL dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=HR dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=SAE dir=in}
B 5 -2.5 397.5 2.5 402.5 {name=VSS dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
T {S} 95 -107 0 1 0.2 0.2 {}
T {SB} 95 -67 0 1 0.2 0.2 {}
T {TL4} -95 -107 0 0 0.2 0.2 {}
T {TL3} -95 -67 0 0 0.2 0.2 {}
T {TL2} -95 -27 0 0 0.2 0.2 {}
T {TL1} -95 13 0 0 0.2 0.2 {}
T {TL0} -95 53 0 0 0.2 0.2 {}
T {TR4} -95 93 0 0 0.2 0.2 {}
T {TR3} -95 133 0 0 0.2 0.2 {}
T {TR2} -95 173 0 0 0.2 0.2 {}
T {TR1} -95 213 0 0 0.2 0.2 {}
T {TR0} -95 253 0 0 0.2 0.2 {}
T {HL} -95 293 0 0 0.2 0.2 {}
T {HR} -95 333 0 0 0.2 0.2 {}
T {SAE} -95 -147 0 0 0.2 0.2 {}
T {VSS} 5 360 0 0 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -160 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
