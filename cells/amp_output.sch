v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer source, 23 uA, L16 for flicker} 430 -692 0 0 0.2 0.2 {}
T {common-gate buffer, wide for gm_cb} 430 -552 0 0 0.2 0.2 {}
T {buffer sink, upper half of a unit} 430 -412 0 0 0.2 0.2 {}
T {buffer sink, lower half of a unit} 430 -292 0 0 0.2 0.2 {}
T {90 uA, L4 for output gain} 930 -692 0 0 0.2 0.2 {}
T {VGS6 sets out1 near load_a} 930 -482 0 0 0.2 0.2 {}
T {4.4 pF, UGB = gm1/(2 pi Cc)} 715 -590 0 0 0.2 0.2 {}
N 160 -800 420 -800 {}
N 420 -800 920 -800 {}
N 160 -240 420 -240 {}
N 420 -240 920 -240 {}
N 420 -800 420 -750 {}
N 920 -800 920 -750 {}
N 420 -290 420 -240 {}
N 920 -480 920 -240 {}
N 160 -720 380 -720 {}
N 420 -690 420 -650 {}
N 420 -650 420 -610 {}
N 420 -550 420 -510 {}
N 420 -510 420 -470 {}
N 420 -410 420 -380 {}
N 420 -380 420 -350 {}
N 160 -440 340 -440 {}
N 340 -440 380 -440 {}
N 340 -440 340 -320 {}
N 340 -320 380 -320 {}
N 420 -650 500 -650 {}
N 500 -650 700 -650 {}
N 700 -590 700 -560 {}
N 700 -560 920 -560 {}
N 160 -510 420 -510 {}
N 420 -510 880 -510 {}
N 920 -690 920 -640 {}
N 920 -640 920 -560 {}
N 920 -560 920 -540 {}
N 920 -640 1200 -640 {}
N 420 -720 520 -720 {}
N 420 -580 520 -580 {}
N 420 -440 520 -440 {}
N 420 -320 520 -320 {}
N 920 -720 1020 -720 {}
N 920 -510 1020 -510 {}
C {devices/title.sym} 300 -120 0 0 {name=l0 author="autumn-preamp"}
C {sky130_fd_pr/pfet_01v8.sym} 400 -720 0 0 {name=MS[4:0]
L=16
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -580 0 0 {name=MB[4:0]
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MK[4:0]
L=20
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=ML[4:0]
L=20
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -720 0 0 {name=M7[17:0]
L=4
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -510 0 0 {name=M6[7:0]
L=1
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -620 0 0 {name=CC
model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
C {devices/iopin.sym} 160 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 -240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 160 -720 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 160 -440 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 160 -510 0 0 {name=p5 lab=out1}
C {devices/opin.sym} 1200 -640 0 0 {name=p6 lab=vout}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l2 sig_type=std_logic lab=k_mid}
C {devices/lab_wire.sym} 500 -650 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 -720 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 -720 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l10 sig_type=std_logic lab=vss}
