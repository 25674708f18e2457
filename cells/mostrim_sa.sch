v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mostrim_sa: latch-type sense amplifier. While SAE is low the pass PMOS follow DL/DLB onto S/SB;
at SAE high they cut off, TOP and TAIL are enabled and the cross-coupled pairs regenerate.
The trim bank (mostrim_trim) hangs on S, SB and TAIL. Q = not S, QB = not SB.} -400 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -560 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} -360 -520 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} -360 -480 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -360 -440 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -360 -400 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -360 -360 0 0 {name=p6 lab=S}
C {devices/iopin.sym} -360 -320 0 0 {name=p7 lab=SB}
C {devices/iopin.sym} -360 -280 0 0 {name=p8 lab=TAIL}
C {devices/iopin.sym} -360 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -360 -200 0 0 {name=p10 lab=VSS}
T {inner SAE inverter} -40 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPSAE
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=SAE}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=SAEB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNSAE
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l6 lab=SAEB}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l8 lab=VSS}
T {1.0/0.15 over 0.5/0.15: drives
one gate, MPTOP} -60 -220 0 0 0.2 0.2 {}
T {input pass} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPIN1
W=24
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l9 lab=SAE}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l10 lab=DL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPIN2
W=24
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=SAE}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 lab=DLB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=SB}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=VDD}
T {pass 24/0.15 in 4 fingers: on while SAE is low.
A 16-cell bitline moves fast, so S-SB lags the
bitline split by about I(cell) x R(mux + pass):
24 um gives 19 mV of the 30 (tt), 4 um gave 5
(docs/notes/read-transfer.md); off at
SAE high, so the latch does not
drive the data lines} -60 160 0 0 0.2 0.2 {}
T {latch} 440 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=MPTOP
W=2.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l17 lab=SAEB}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l19 lab=TOP}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l20 lab=VDD}
T {top enable 2.0/0.15: minimum L,
as wide as one PMOS of the pair} 600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -240 0 0 {name=MP1
W=2.0
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l21 lab=SB}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l22 lab=TOP}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l23 lab=S}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MP2
W=2.0
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l25 lab=S}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l26 lab=TOP}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l27 lab=SB}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l28 lab=VDD}
T {MP1, MP2 2.0/0.5: budget, pfet sigma(Vt)
5.9 mV um/sqrt(WL) gives 8.3 mV for the pair,
about 2.5 mV input-referred share} 300 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -40 0 0 {name=MN1
W=4.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l29 lab=SB}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l30 lab=S}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MN2
W=4.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l33 lab=S}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l34 lab=SB}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l36 lab=VSS}
T {MN1, MN2 4.0/0.5: budget, nfet sigma(Vt)
about 4.0 mV for the pair at this size (the
kit's 3.36 mV um/sqrt(WL) with its size factors)} 300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MNTAIL
W=4.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 160 0 0 {name=l37 lab=SAE}
C {devices/lab_pin.sym} 500 130 0 1 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 500 190 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 500 160 0 1 {name=l40 lab=VSS}
T {bottom enable 4.0/0.15: minimum L,
as wide as one NMOS of the pair} 420 220 0 0 0.2 0.2 {}
T {output inverters} 840 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=MPQ
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l41 lab=S}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l43 lab=Q}
C {devices/lab_pin.sym} 900 -240 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=MNQ
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l45 lab=S}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l46 lab=Q}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -240 0 0 {name=MPQB
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l49 lab=SB}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l51 lab=QB}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MNQB
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l53 lab=SB}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l54 lab=QB}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l56 lab=VSS}
T {1.0/0.15 over 0.5/0.15 each: small,
to load S/SB little; one equal load
on each side} 820 -40 0 0 0.2 0.2 {}
