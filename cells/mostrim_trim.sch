v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mostrim_trim: sign-magnitude offset trim of mostrim_sa. Per side five binary legs and a half leg; a leg is a short NMOS
gated like that side's pull-down (left: drain S, gate SB, as MN1; right: drain SB, gate S, as MN2) over a long-L NMOS switch to TAIL.
The switch widths set the weights 16:8:4:2:1 and 1/2. Every switch has the same L = 2 um: longer switches let their channel charge, drawn from S/SB through the short device,
dominate the leg (90 mV a unit at 16 um); 2 um gives about 3 mV a unit at tt (docs/notes/trim-lsb.md),
one attribute per device. Each leg is its own instance, so each draws its own mismatch. Bodies on VSS.} -400 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -500 0 0 {name=p1 lab=S}
C {devices/iopin.sym} -360 -460 0 0 {name=p2 lab=SB}
C {devices/iopin.sym} -360 -420 0 0 {name=p3 lab=TAIL}
C {devices/ipin.sym} -360 -380 0 0 {name=p4 lab=TL4}
C {devices/ipin.sym} -360 -340 0 0 {name=p5 lab=TL3}
C {devices/ipin.sym} -360 -300 0 0 {name=p6 lab=TL2}
C {devices/ipin.sym} -360 -260 0 0 {name=p7 lab=TL1}
C {devices/ipin.sym} -360 -220 0 0 {name=p8 lab=TL0}
C {devices/ipin.sym} -360 -180 0 0 {name=p9 lab=TR4}
C {devices/ipin.sym} -360 -140 0 0 {name=p10 lab=TR3}
C {devices/ipin.sym} -360 -100 0 0 {name=p11 lab=TR2}
C {devices/ipin.sym} -360 -60 0 0 {name=p12 lab=TR1}
C {devices/ipin.sym} -360 -20 0 0 {name=p13 lab=TR0}
C {devices/ipin.sym} -360 20 0 0 {name=p14 lab=HL}
C {devices/ipin.sym} -360 60 0 0 {name=p15 lab=HR}
C {devices/iopin.sym} -360 100 0 0 {name=p16 lab=VSS}
T {left bank: adds pull-down on S} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MNLS4
W=6.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 lab=SB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=S}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l3 lab=VSS}
N 20 -210 20 -150 {lab=NL4}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MNLW4
W=13.44
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l4 lab=TL4}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 lab=NL4}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=VSS}
T {leg 4, weight 16:
switch W = 0.84 * 2^4 = 13.44, L = 2;
short W = max(0.42, switch W / 2) = 6.72,
the short device scales with its switch so the weights stay binary} -60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -240 0 0 {name=MNLS3
W=3.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l8 lab=SB}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l10 lab=VSS}
N 300 -210 300 -150 {lab=NL3}
C {sky130_fd_pr/nfet_01v8.sym} 280 -120 0 0 {name=MNLW3
W=6.72
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l11 lab=TL3}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l12 lab=NL3}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l14 lab=VSS}
T {leg 3, weight 8:
switch W = 0.84 * 2^3 = 6.72, L = 2;
short W = max(0.42, switch W / 2) = 3.36} 220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=MNLS2
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l15 lab=SB}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l16 lab=S}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l17 lab=VSS}
N 580 -210 580 -150 {lab=NL2}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=MNLW2
W=3.36
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l18 lab=TL2}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l19 lab=NL2}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l20 lab=TAIL}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l21 lab=VSS}
T {leg 2, weight 4:
switch W = 0.84 * 2^2 = 3.36, L = 2;
short W = max(0.42, switch W / 2) = 1.68} 500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -240 0 0 {name=MNLS1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l22 lab=SB}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l23 lab=S}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l24 lab=VSS}
N 860 -210 860 -150 {lab=NL1}
C {sky130_fd_pr/nfet_01v8.sym} 840 -120 0 0 {name=MNLW1
W=1.68
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l25 lab=TL1}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l26 lab=NL1}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l28 lab=VSS}
T {leg 1, weight 2:
switch W = 0.84 * 2^1 = 1.68, L = 2;
short W = max(0.42, switch W / 2) = 0.84} 780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -240 0 0 {name=MNLS0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l29 lab=SB}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l30 lab=S}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l31 lab=VSS}
N 1140 -210 1140 -150 {lab=NL0}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -120 0 0 {name=MNLW0
W=0.84
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l32 lab=TL0}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l33 lab=NL0}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l35 lab=VSS}
T {leg 0, weight 1 (LSB):
switch W = 0.84 * 2^0 = 0.84, L = 2;
short W = max(0.42, switch W / 2) = 0.42} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=MNLSH
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l36 lab=SB}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l37 lab=S}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l38 lab=VSS}
N 1420 -210 1420 -150 {lab=NLH}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -120 0 0 {name=MNLWH
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l39 lab=HL}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l40 lab=NLH}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l42 lab=VSS}
T {half leg, weight 1/2 (rounding):
switch W = 0.42, L = 2;
short W = max(0.42, switch W / 2) = 0.42} 1340 -60 0 0 0.2 0.2 {}
T {right bank: adds pull-down on SB, identical to the left bank} 1720 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -240 0 0 {name=MNRSH
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -240 0 0 {name=l43 lab=S}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l44 lab=SB}
C {devices/lab_pin.sym} 1780 -240 0 1 {name=l45 lab=VSS}
N 1780 -210 1780 -150 {lab=NRH}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -120 0 0 {name=MNRWH
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l46 lab=HR}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l47 lab=NRH}
C {devices/lab_pin.sym} 1780 -90 0 1 {name=l48 lab=TAIL}
C {devices/lab_pin.sym} 1780 -120 0 1 {name=l49 lab=VSS}
T {half leg: as the left one} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -240 0 0 {name=MNRS0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l50 lab=S}
C {devices/lab_pin.sym} 2060 -270 0 1 {name=l51 lab=SB}
C {devices/lab_pin.sym} 2060 -240 0 1 {name=l52 lab=VSS}
N 2060 -210 2060 -150 {lab=NR0}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -120 0 0 {name=MNRW0
W=0.84
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l53 lab=TR0}
C {devices/lab_pin.sym} 2060 -150 0 1 {name=l54 lab=NR0}
C {devices/lab_pin.sym} 2060 -90 0 1 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 2060 -120 0 1 {name=l56 lab=VSS}
T {leg 0: as the left one} 1980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -240 0 0 {name=MNRS1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -240 0 0 {name=l57 lab=S}
C {devices/lab_pin.sym} 2340 -270 0 1 {name=l58 lab=SB}
C {devices/lab_pin.sym} 2340 -240 0 1 {name=l59 lab=VSS}
N 2340 -210 2340 -150 {lab=NR1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -120 0 0 {name=MNRW1
W=1.68
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=l60 lab=TR1}
C {devices/lab_pin.sym} 2340 -150 0 1 {name=l61 lab=NR1}
C {devices/lab_pin.sym} 2340 -90 0 1 {name=l62 lab=TAIL}
C {devices/lab_pin.sym} 2340 -120 0 1 {name=l63 lab=VSS}
T {leg 1: as the left one} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -240 0 0 {name=MNRS2
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -240 0 0 {name=l64 lab=S}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l65 lab=SB}
C {devices/lab_pin.sym} 2620 -240 0 1 {name=l66 lab=VSS}
N 2620 -210 2620 -150 {lab=NR2}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -120 0 0 {name=MNRW2
W=3.36
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -120 0 0 {name=l67 lab=TR2}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l68 lab=NR2}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l70 lab=VSS}
T {leg 2: as the left one} 2540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -240 0 0 {name=MNRS3
W=3.36
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -240 0 0 {name=l71 lab=S}
C {devices/lab_pin.sym} 2900 -270 0 1 {name=l72 lab=SB}
C {devices/lab_pin.sym} 2900 -240 0 1 {name=l73 lab=VSS}
N 2900 -210 2900 -150 {lab=NR3}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -120 0 0 {name=MNRW3
W=6.72
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -120 0 0 {name=l74 lab=TR3}
C {devices/lab_pin.sym} 2900 -150 0 1 {name=l75 lab=NR3}
C {devices/lab_pin.sym} 2900 -90 0 1 {name=l76 lab=TAIL}
C {devices/lab_pin.sym} 2900 -120 0 1 {name=l77 lab=VSS}
T {leg 3: as the left one} 2820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -240 0 0 {name=MNRS4
W=6.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -240 0 0 {name=l78 lab=S}
C {devices/lab_pin.sym} 3180 -270 0 1 {name=l79 lab=SB}
C {devices/lab_pin.sym} 3180 -240 0 1 {name=l80 lab=VSS}
N 3180 -210 3180 -150 {lab=NR4}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -120 0 0 {name=MNRW4
W=13.44
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -120 0 0 {name=l81 lab=TR4}
C {devices/lab_pin.sym} 3180 -150 0 1 {name=l82 lab=NR4}
C {devices/lab_pin.sym} 3180 -90 0 1 {name=l83 lab=TAIL}
C {devices/lab_pin.sym} 3180 -120 0 1 {name=l84 lab=VSS}
T {leg 4: as the left one} 3100 -60 0 0 0.2 0.2 {}
