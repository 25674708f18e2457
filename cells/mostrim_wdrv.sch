v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mostrim_wdrv: write driver. DB = not D; per column i, BLi is pulled low when D = 0 and WEi = 1,
BLBi when D = 1 and WEi = 1, each through two series NMOS, the enable on the bitline over the data device: an idle driver then
loads BL and BLB alike (one off drain each) whatever D holds, so it adds no read split of its own. Precharge is off while writing.} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -440 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -360 -400 0 0 {name=p2 lab=WE0}
C {devices/ipin.sym} -360 -360 0 0 {name=p3 lab=WE1}
C {devices/iopin.sym} -360 -320 0 0 {name=p4 lab=BL0}
C {devices/iopin.sym} -360 -280 0 0 {name=p5 lab=BLB0}
C {devices/iopin.sym} -360 -240 0 0 {name=p6 lab=BL1}
C {devices/iopin.sym} -360 -200 0 0 {name=p7 lab=BLB1}
C {devices/iopin.sym} -360 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -360 -120 0 0 {name=p9 lab=VSS}
T {data inverter} -40 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPDB
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 lab=DB}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNDB
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 lab=DB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
T {1.0/0.15 over 0.5/0.15: P twice N
for the lower hole mobility;
drives only four gates} -60 -40 0 0 0.2 0.2 {}
T {column 0} 280 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -240 0 0 {name=MNBL0W
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l9 lab=WE0}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l10 lab=BL0}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l11 lab=VSS}
N 340 -210 340 -170 {lab=NBL0}
C {sky130_fd_pr/nfet_01v8.sym} 320 -140 0 0 {name=MNBL0D
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l12 lab=DB}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l13 lab=NBL0}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 340 -140 0 1 {name=l15 lab=VSS}
T {BL0 low on D = 0: 1.5/0.15 each,
the stack overcomes a cell's
pull-up quickly} 260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=MNBLB0W
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l16 lab=WE0}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l17 lab=BLB0}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l18 lab=VSS}
N 580 -210 580 -170 {lab=NBLB0}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=MNBLB0D
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l19 lab=D}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l20 lab=NBLB0}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l22 lab=VSS}
T {BLB0 low on D = 1:
as the BL0 stack} 500 -80 0 0 0.2 0.2 {}
T {column 1} 760 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=MNBL1W
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l23 lab=WE1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l24 lab=BL1}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l25 lab=VSS}
N 820 -210 820 -170 {lab=NBL1}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MNBL1D
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l26 lab=DB}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=NBL1}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l29 lab=VSS}
T {BL1 low on D = 0:
as column 0} 740 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -240 0 0 {name=MNBLB1W
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l30 lab=WE1}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l31 lab=BLB1}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l32 lab=VSS}
N 1060 -210 1060 -170 {lab=NBLB1}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -140 0 0 {name=MNBLB1D
W=1.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l33 lab=D}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l34 lab=NBLB1}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l36 lab=VSS}
T {BLB1 low on D = 1:
as column 0} 980 -80 0 0 0.2 0.2 {}
