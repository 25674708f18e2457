v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mostrim_pchmux: precharge and equalize on both columns and on DL/DLB (active low PCH_B),
2:1 PMOS column mux onto DL/DLB (active low SEL0_B, SEL1_B). All PMOS, bodies on VDD.} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -480 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} -360 -440 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} -360 -400 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} -360 -360 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} -360 -320 0 0 {name=p5 lab=DL}
C {devices/iopin.sym} -360 -280 0 0 {name=p6 lab=DLB}
C {devices/ipin.sym} -360 -240 0 0 {name=p7 lab=PCH_B}
C {devices/ipin.sym} -360 -200 0 0 {name=p8 lab=SEL0_B}
C {devices/ipin.sym} -360 -160 0 0 {name=p9 lab=SEL1_B}
C {devices/iopin.sym} -360 -120 0 0 {name=p10 lab=VDD}
T {column 0} -40 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPCBL0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=PCH_B}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=BL0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {precharge 0.42/0.15: minimum; a read
moves the bitline by tens of mV only} -60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=MPCBLB0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l5 lab=PCH_B}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l7 lab=BLB0}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l8 lab=VDD}
T {precharge 0.42/0.15: as BL0} 180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MPEQ0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l9 lab=PCH_B}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l10 lab=BL0}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l11 lab=BLB0}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l12 lab=VDD}
T {equalizer 0.42/0.15: minimum,
PCH_B load} 420 -240 0 0 0.2 0.2 {}
T {column 1} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCBL1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=PCH_B}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=BL1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VDD}
T {precharge 0.42/0.15: as column 0} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPCBLB1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 0 0 0 {name=l17 lab=PCH_B}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 260 30 0 1 {name=l19 lab=BLB1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l20 lab=VDD}
T {precharge 0.42/0.15: as column 0} 180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPEQ1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 0 0 0 {name=l21 lab=PCH_B}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l22 lab=BL1}
C {devices/lab_pin.sym} 500 30 0 1 {name=l23 lab=BLB1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l24 lab=VDD}
T {equalizer 0.42/0.15: as column 0} 420 60 0 0 0.2 0.2 {}
T {2:1 column mux} 720 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=MPSBL0
W=16
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l25 lab=SEL0_B}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l26 lab=BL0}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l27 lab=DL}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l28 lab=VDD}
T {mux 16/0.15, nf=4: transfer; it loads
no clocked net, only SEL0_B and DL} 700 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPSBLB0
W=16
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l29 lab=SEL0_B}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l30 lab=BLB0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l31 lab=DLB}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l32 lab=VDD}
T {mux 16/0.15, nf=4: as BL0} 940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MPSBL1
W=16
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 0 0 0 {name=l33 lab=SEL1_B}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l34 lab=BL1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l35 lab=DL}
C {devices/lab_pin.sym} 780 0 0 1 {name=l36 lab=VDD}
T {mux 16/0.15, nf=4: as BL0} 700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPSBLB1
W=16
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l37 lab=SEL1_B}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l38 lab=BLB1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=DLB}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=VDD}
T {mux 16/0.15, nf=4: as BL0} 940 60 0 0 0.2 0.2 {}
T {DL/DLB: the SA inputs never float,
even with no column selected} 1200 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -150 0 0 {name=MPCDL
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l41 lab=PCH_B}
C {devices/lab_pin.sym} 1260 -180 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l43 lab=DL}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l44 lab=VDD}
T {precharge 1.0/0.15: restores S or SB
from 0 V through the pass PMOS in 4.5 ns at ss_cold} 1180 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -150 0 0 {name=MPCDLB
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l45 lab=PCH_B}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l47 lab=DLB}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l48 lab=VDD}
T {precharge 1.0/0.15: as DL} 1420 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -150 0 0 {name=MPEQD
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l49 lab=PCH_B}
C {devices/lab_pin.sym} 1740 -180 0 1 {name=l50 lab=DL}
C {devices/lab_pin.sym} 1740 -120 0 1 {name=l51 lab=DLB}
C {devices/lab_pin.sym} 1740 -150 0 1 {name=l52 lab=VDD}
T {equalizer 1.0/0.15: S and SB settle
equal through it and the pass PMOS} 1660 -90 0 0 0.2 0.2 {}
