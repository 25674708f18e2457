v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mostrim_sa: latch-type sense amplifier with pass inputs} -400 -680 0 0 0.3 0.3 {}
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
T {input pass} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPIN1
W=2.5
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=SAE}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 lab=DL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPIN2
W=2.5
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=DLB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=SB}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VDD}
T {2.5/0.15 in 2 fingers: the widest pass that keeps SAE
within 20 fF, chosen on the read-transfer grid} -60 160 0 0 0.2 0.2 {}
T {latch} 440 -500 0 0 0.3 0.3 {}
T {top enable and reset} 440 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -560 0 0 {name=MPSAE
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -560 0 0 {name=l901 lab=SAE}
C {devices/lab_pin.sym} 140 -590 0 1 {name=l902 lab=VDD}
C {devices/lab_pin.sym} 140 -530 0 1 {name=l903 lab=SAEB}
C {devices/lab_pin.sym} 140 -560 0 1 {name=l904 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 -480 0 0 {name=MNSAE
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -480 0 0 {name=l905 lab=SAE}
C {devices/lab_pin.sym} 140 -510 0 1 {name=l906 lab=SAEB}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l907 lab=VSS}
C {devices/lab_pin.sym} 140 -480 0 1 {name=l908 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -560 0 0 {name=MPTOP
W=2.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l909 lab=SAEB}
C {devices/lab_pin.sym} 500 -590 0 1 {name=l910 lab=VDD}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l911 lab=TOP}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l912 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -560 0 0 {name=MPTOPR
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l913 lab=SAE}
C {devices/lab_pin.sym} 740 -590 0 1 {name=l914 lab=VDD}
C {devices/lab_pin.sym} 740 -530 0 1 {name=l915 lab=TOP}
C {devices/lab_pin.sym} 740 -560 0 1 {name=l916 lab=VDD}
T {MPTOP 2.0/0.15: top enable, as wide as one PMOS of the pair;
it turns on an inverter delay after the tail, which holds the
crowbar back at the start. MPTOPR holds TOP at VDD while SAE
is low, so TOP starts every decision at one level} 440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -240 0 0 {name=MP1
W=2.0
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l9 lab=SB}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l10 lab=TOP}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MP2
W=2.0
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l13 lab=S}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l14 lab=TOP}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l15 lab=SB}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l16 lab=VDD}
T {2.0/0.5: offset budget, about
2.5 mV input-referred share} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -40 0 0 {name=MN1
W=4.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l17 lab=SB}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l18 lab=S}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MN2
W=4.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l21 lab=S}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l22 lab=SB}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l24 lab=VSS}
T {4.0/0.5: offset budget,
about 4.0 mV for the pair} 300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MNTAIL
W=4.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 160 0 0 {name=l25 lab=SAE}
C {devices/lab_pin.sym} 500 130 0 1 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} 500 190 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 500 160 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=MPTAILR
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 160 0 0 {name=l29 lab=SAE}
C {devices/lab_pin.sym} 740 130 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 740 190 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 740 160 0 1 {name=l32 lab=VDD}
T {tail enable and reset} 440 100 0 0 0.3 0.3 {}
T {MNTAIL 4.0/0.15: as wide as one pull-down.
16/0.15 narrows the trim's spread over
corners to 1.37x, but puts 28 fF on SAE} 420 340 0 0 0.2 0.2 {}
T {MPTAILR holds TAIL at VDD while SAE is low,
so every decision starts from one level and the
pull-downs carry no current then; it also helps
restore the fallen node through its pull-down} 420 220 0 0 0.2 0.2 {}
T {output inverters} 840 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=MPQ
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l33 lab=S}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l35 lab=Q}
C {devices/lab_pin.sym} 900 -240 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=MNQ
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l37 lab=S}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l38 lab=Q}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -240 0 0 {name=MPQB
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l41 lab=SB}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l43 lab=QB}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MNQB
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l45 lab=SB}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l46 lab=QB}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l48 lab=VSS}
T {1.0/0.15 over 0.5/0.15:
small, one equal load a side} 820 -40 0 0 0.2 0.2 {}
