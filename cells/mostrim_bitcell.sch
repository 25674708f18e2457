v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mostrim_bitcell: 6T SRAM cell under logic rules (W >= 0.42 um).
Q is the BL side, QB the BLB side. NMOS bodies on VSS, PMOS bodies on VDD.} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -440 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -360 -400 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -360 -360 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -360 -320 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -360 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPGQ
W=0.42
L=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=WL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=BL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {PG 0.42/2.0: long, so the read current
(25 uA at tt) lets S follow the bitline} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 0 {name=MPUQ
W=0.42
L=2.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l5 lab=QB}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l7 lab=Q}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l8 lab=VDD}
T {PU 0.42/2.0: no stronger than the long PG by W/L
at every corner, so writes flip the cell} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=MPDQ
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 80 0 0 {name=l9 lab=QB}
C {devices/lab_pin.sym} 340 50 0 1 {name=l10 lab=Q}
C {devices/lab_pin.sym} 340 110 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 340 80 0 1 {name=l12 lab=VSS}
T {PD 0.64/0.15: read stability,
about 10x the long PG's current} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -160 0 0 {name=MPUQB
W=0.42
L=2.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l13 lab=Q}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l15 lab=QB}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l16 lab=VDD}
T {PU 0.42/2.0: as on the Q side} 580 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MPDQB
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 80 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 660 50 0 1 {name=l18 lab=QB}
C {devices/lab_pin.sym} 660 110 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 660 80 0 1 {name=l20 lab=VSS}
T {PD 0.64/0.15: as on the Q side} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MPGQB
W=0.42
L=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 0 0 0 {name=l21 lab=WL}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l22 lab=BLB}
C {devices/lab_pin.sym} 980 30 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 980 0 0 1 {name=l24 lab=VSS}
T {PG 0.42/2.0: as on the Q side} 900 60 0 0 0.2 0.2 {}
